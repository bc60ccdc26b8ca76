# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;

SITE hvsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END hvsite

END LIBRARY
