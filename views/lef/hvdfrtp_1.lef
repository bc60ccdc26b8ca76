# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvdfrtp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvdfrtp_1 0 0 ;
  SIZE 14.88 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.545 1.505 2.735 4.245 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8100 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.76 0.85 3.11 ;
        RECT 0.625 3.11 0.815 4.355 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.6200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.225 0.915 10.415 2 ;
        RECT 10.19 2 10.45 2.35 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4430 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.545 0.915 14.735 5.625 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 3.305 1.295 5.985 ;
        RECT 5.425 3.305 5.615 5.985 ;
        RECT 7.345 3.305 7.535 5.985 ;
        RECT 10.705 3.305 10.895 5.985 ;
        RECT 13.105 3.305 13.295 5.985 ;
        RECT 13.585 3.325 13.775 5.985 ;
        RECT 0 5.985 14.88 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 14.88 0.735 ;
        RECT 1.105 0.735 1.295 1.765 ;
        RECT 5.425 0.735 5.615 1.765 ;
        RECT 11.665 0.735 11.855 1.765 ;
        RECT 13.105 0.735 13.295 1.765 ;
        RECT 13.585 0.735 13.775 1.855 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.575 1.21 1.785 1.5 ;
      RECT 2.99 1.21 3.25 2.35 ;
      RECT 9.23 1.21 9.49 2.35 ;
      RECT 1.585 1.5 1.775 2 ;
      RECT 0.145 1.505 0.335 2.095 ;
      RECT 2.065 1.505 2.255 1.62 ;
      RECT 3.505 1.505 3.695 2.03 ;
      RECT 4.465 1.505 4.655 4.245 ;
      RECT 7.345 1.505 7.535 2.855 ;
      RECT 7.825 1.505 8.015 4.245 ;
      RECT 8.785 1.505 8.975 4.02 ;
      RECT 9.745 1.505 9.935 3.015 ;
      RECT 12.145 1.505 12.335 4.245 ;
      RECT 2.055 1.62 2.265 1.91 ;
      RECT 3.95 1.62 4.21 2.35 ;
      RECT 8.27 1.62 8.53 2.35 ;
      RECT 2.065 1.91 2.255 3.2 ;
      RECT 1.55 2 1.81 2.35 ;
      RECT 5.87 2 6.13 2.35 ;
      RECT 6.83 2 7.09 2.35 ;
      RECT 11.15 2 11.41 2.095 ;
      RECT 3.495 2.03 3.705 2.32 ;
      RECT 0.145 2.095 1.55 2.255 ;
      RECT 11.15 2.095 12.145 2.255 ;
      RECT 0.145 2.255 0.335 4.245 ;
      RECT 11.15 2.255 11.41 2.35 ;
      RECT 3.505 2.32 3.695 4.245 ;
      RECT 1.585 2.35 1.775 3.61 ;
      RECT 2.99 2.76 3.25 3.49 ;
      RECT 3.95 2.76 4.21 3.9 ;
      RECT 4.91 2.76 5.17 2.855 ;
      RECT 8.27 2.76 8.53 3.9 ;
      RECT 9.23 2.76 9.49 3.49 ;
      RECT 12.59 2.76 12.85 4.31 ;
      RECT 14.03 2.76 14.29 4.31 ;
      RECT 4.91 2.855 7.825 3.015 ;
      RECT 9.935 2.855 11.665 3.015 ;
      RECT 11.665 2.855 11.855 4.245 ;
      RECT 4.91 3.015 5.17 3.11 ;
      RECT 6.385 3.015 6.575 4.245 ;
      RECT 9.745 3.015 9.935 4.245 ;
      RECT 2.055 3.2 2.265 3.49 ;
      RECT 2.065 3.49 2.255 4.245 ;
      RECT 1.575 3.61 1.785 3.9 ;
      RECT 8.775 4.02 8.985 4.31 ;
    LAYER Metal2 ;
      RECT 1.535 1.255 9.505 1.455 ;
      RECT 2.015 1.665 8.545 1.865 ;
      RECT 3.455 2.075 6.145 2.275 ;
      RECT 6.815 2.075 10.465 2.275 ;
      RECT 2.015 3.245 9.505 3.445 ;
      RECT 1.535 3.655 8.545 3.855 ;
      RECT 8.735 4.065 14.305 4.265 ;
  END
END hvdfrtp_1

END LIBRARY
