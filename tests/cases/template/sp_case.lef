# sp_case, written by spshift.views.lef from sp_case.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sp_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sp_case 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.45 7.68 5.89 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.08 5.52 4.6 5.82 ;
    LAYER Metal2 ;
      RECT 3.455 5.525 4.225 5.815 ;
  END
END sp_case

END LIBRARY
