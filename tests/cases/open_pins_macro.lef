VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_top
  CLASS BLOCK ;
  FOREIGN ldo_top 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 60.000 BY 70.000 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.000 0.000 10.000 70.000 ;
        RECT 30.000 0.000 38.000 70.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 18.500 0.000 26.500 70.000 ;
    END
  END VSS
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 42.000 0.000 50.000 70.000 ;
    END
  END VOUT
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 12.380 0.000 12.680 1.000 ;
    END
  END VREF
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.780 0.000 15.080 1.000 ;
    END
  END PD
  PIN PG_RAW
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 17.180 0.000 17.480 1.000 ;
    END
  END PG_RAW
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 60.000 70.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 60.000 70.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 60.000 70.000 ;
    LAYER Metal4 ;
      RECT 0.000 1.000 60.000 70.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 60.000 70.000 ;
  END
END ldo_top

END LIBRARY
