# ------------------------------------------------------------------------------
# divider_stub.lef
# Stand-in abstract of undel__div2_1 for the paths tests
# ------------------------------------------------------------------------------
# Written by hand. The 23 sites are the most the divider may take, and the
# pins are single li1 rectangles placed for linking only.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO undel__div2_1
  CLASS CORE ;
  FOREIGN undel__div2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.345 1.750 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.210 2.745 1.750 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.595 1.210 10.785 1.750 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 11.040 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 11.040 3.575 ;
    END
  END VPWR
END undel__div2_1
END LIBRARY
