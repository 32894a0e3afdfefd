# whorl lef --rules rules/sky130_hs.rules --stick cells/xor3_1/xor3_1.stick --gds build/gds/xor3_1.gds --out build/views/xor3_1/xor3_1.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xor3_1
  CLASS CORE ;
  FOREIGN xor3_1 0.000000 0.000000 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 6.240000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595000 1.580000 1.960000 1.750000 ;
        RECT 1.630000 1.365000 1.960000 1.580000 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635000 1.580000 1.055000 1.750000 ;
        RECT 0.725000 1.365000 1.055000 1.580000 ;
    END
  END B
  PIN C
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.940000 1.365000 5.270000 1.750000 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 6.240000 0.245000 ;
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
        RECT 0.000000 3.085000 6.240000 3.575000 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA  0.743600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.390000 0.410000 4.560000 0.655000 ;
        RECT 4.390000 0.655000 6.010000 0.825000 ;
        RECT 5.840000 0.410000 6.010000 0.655000 ;
        RECT 5.840000 0.825000 6.010000 1.580000 ;
        RECT 5.840000 1.580000 6.085000 1.750000 ;
        RECT 5.840000 1.750000 6.010000 2.645000 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 6.240000 0.085000 ;
      RECT 0.000000 3.245000 6.240000 3.415000 ;
      RECT 0.095000 0.085000 0.425000 0.465000 ;
      RECT 0.175000 1.025000 2.365000 1.195000 ;
      RECT 0.175000 1.195000 0.345000 2.645000 ;
      RECT 0.595000 0.410000 0.765000 1.025000 ;
      RECT 0.935000 0.085000 1.265000 0.465000 ;
      RECT 0.935000 2.500000 1.265000 3.245000 ;
      RECT 1.435000 1.975000 1.605000 2.505000 ;
      RECT 1.435000 2.505000 2.655000 2.670000 ;
      RECT 1.435000 2.670000 2.575000 2.675000 ;
      RECT 1.905000 1.950000 3.700000 2.120000 ;
      RECT 1.920000 0.410000 2.090000 0.655000 ;
      RECT 1.920000 0.655000 2.785000 0.825000 ;
      RECT 2.195000 1.195000 2.365000 1.615000 ;
      RECT 2.325000 0.085000 2.655000 0.465000 ;
      RECT 2.325000 2.500000 2.655000 2.505000 ;
      RECT 2.615000 0.825000 2.785000 1.950000 ;
      RECT 2.825000 2.500000 3.155000 3.245000 ;
      RECT 3.185000 0.410000 3.355000 0.840000 ;
      RECT 3.185000 0.840000 4.040000 1.010000 ;
      RECT 3.530000 1.285000 3.700000 1.950000 ;
      RECT 3.790000 0.085000 4.120000 0.465000 ;
      RECT 3.870000 1.010000 4.040000 1.025000 ;
      RECT 3.870000 1.025000 5.670000 1.195000 ;
      RECT 3.870000 1.195000 4.040000 2.645000 ;
      RECT 4.390000 1.950000 5.400000 2.120000 ;
      RECT 4.390000 2.120000 4.560000 2.645000 ;
      RECT 4.730000 2.500000 5.060000 3.245000 ;
      RECT 5.150000 0.085000 5.480000 0.465000 ;
      RECT 5.230000 2.120000 5.400000 2.645000 ;
      RECT 5.500000 1.195000 5.670000 1.615000 ;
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
      RECT 3.515000 -0.085000 3.685000 0.085000 ;
      RECT 3.515000 3.245000 3.685000 3.415000 ;
      RECT 3.995000 -0.085000 4.165000 0.085000 ;
      RECT 3.995000 3.245000 4.165000 3.415000 ;
      RECT 4.475000 -0.085000 4.645000 0.085000 ;
      RECT 4.475000 3.245000 4.645000 3.415000 ;
      RECT 4.955000 -0.085000 5.125000 0.085000 ;
      RECT 4.955000 3.245000 5.125000 3.415000 ;
      RECT 5.435000 -0.085000 5.605000 0.085000 ;
      RECT 5.435000 3.245000 5.605000 3.415000 ;
      RECT 5.915000 -0.085000 6.085000 0.085000 ;
      RECT 5.915000 3.245000 6.085000 3.415000 ;
  END
END xor3_1
END LIBRARY
