VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_top
  CLASS BLOCK ;
  FOREIGN ldo_top 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 308.180 BY 227.110 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 66.480 0.000 69.480 1.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 60.180 0.000 63.180 1.000 ;
    END
  END VSS
  PIN VOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 82.380 0.000 85.380 1.000 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 77.580 0.000 77.880 1.000 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 76.380 0.000 76.680 1.000 ;
    END
  END VREF
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 70.380 0.000 70.680 1.000 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.780 0.000 73.080 1.000 ;
    END
  END PD
  PIN BIAS_EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.580 0.000 71.880 1.000 ;
    END
  END BIAS_EN
  PIN SS_RELEASE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 73.980 0.000 74.280 1.000 ;
    END
  END SS_RELEASE
  PIN PG_RAW
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 75.180 0.000 75.480 1.000 ;
    END
  END PG_RAW
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 308.180 227.110 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 308.180 227.110 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 308.180 227.110 ;
    LAYER Metal4 ;
      RECT 0.000 1.000 308.180 227.110 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 308.180 227.110 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 308.180 227.110 ;
  END
END ldo_top

END LIBRARY
