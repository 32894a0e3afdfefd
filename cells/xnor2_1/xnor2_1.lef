# whorl lef --rules rules/sky130_hs.rules --stick cells/xnor2_1/xnor2_1.stick --gds build/gds/xnor2_1.gds --out build/views/xnor2_1/xnor2_1.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xnor2_1
  CLASS CORE ;
  FOREIGN xnor2_1 0.000000 0.000000 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 3.360000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595000 1.580000 1.995000 1.750000 ;
        RECT 1.665000 1.365000 1.995000 1.580000 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 1.210000 0.555000 1.380000 ;
        RECT 0.385000 1.380000 0.555000 1.615000 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 3.360000 0.245000 ;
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
        RECT 0.000000 3.085000 3.360000 3.575000 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA  0.795600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.535000 1.950000 3.095000 2.120000 ;
        RECT 1.535000 2.120000 1.705000 2.645000 ;
        RECT 2.925000 0.410000 3.095000 1.580000 ;
        RECT 2.925000 1.580000 3.205000 1.750000 ;
        RECT 2.925000 1.750000 3.095000 1.950000 ;
        RECT 2.925000 2.120000 3.095000 2.645000 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 3.360000 0.085000 ;
      RECT 0.000000 3.245000 3.360000 3.415000 ;
      RECT 0.175000 0.085000 0.345000 0.890000 ;
      RECT 0.175000 1.975000 0.345000 3.245000 ;
      RECT 0.595000 1.950000 1.185000 2.120000 ;
      RECT 0.595000 2.120000 0.765000 2.645000 ;
      RECT 0.935000 2.500000 1.265000 3.245000 ;
      RECT 1.015000 0.410000 1.185000 1.025000 ;
      RECT 1.015000 1.025000 2.755000 1.195000 ;
      RECT 1.015000 1.195000 1.185000 1.950000 ;
      RECT 1.535000 0.410000 1.705000 0.655000 ;
      RECT 1.535000 0.655000 2.545000 0.825000 ;
      RECT 1.875000 0.085000 2.205000 0.465000 ;
      RECT 2.295000 2.500000 2.625000 3.245000 ;
      RECT 2.375000 0.410000 2.545000 0.655000 ;
      RECT 2.585000 1.195000 2.755000 1.615000 ;
    LAYER mcon ;
      RECT 0.155000 -0.085000 0.325000 0.085000 ;
      RECT 0.155000 3.245000 0.325000 3.415000 ;
      RECT 0.635000 -0.085000 0.805000 0.085000 ;
      RECT 0.635000 3.245000 0.805000 3.415000 ;
      RECT 1.115000 -0.085000 1.285000 0.085000 ;
      RECT 1.115000 3.245000 1.285000 3.415000 ;
      RECT 1.595000 -0.085000 1.765000 0.085000 ;
      RECT 1.595000 3.245000 1.765000 3.415000 ;
      RECT 2.075000 -0.085000 2.245000 0.085000 ;
      RECT 2.075000 3.245000 2.245000 3.415000 ;
      RECT 2.555000 -0.085000 2.725000 0.085000 ;
      RECT 2.555000 3.245000 2.725000 3.415000 ;
      RECT 3.035000 -0.085000 3.205000 0.085000 ;
      RECT 3.035000 3.245000 3.205000 3.415000 ;
  END
END xnor2_1
END LIBRARY
