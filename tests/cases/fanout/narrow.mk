# The core of ten rows of 180 sites that the fan-out block had before its TopMetal1 grid.
export CORE_AREA = 4.80 6.72 91.20 73.92
