# whorl lef --rules rules/sky130_hs.rules --stick cells/eq2_1/eq2_1.stick --gds build/gds/eq2_1.gds --out build/views/eq2_1/eq2_1.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO eq2_1
  CLASS CORE ;
  FOREIGN eq2_1 0.000000 0.000000 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 6.720000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A0
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 1.210000 0.635000 1.380000 ;
        RECT 0.305000 1.380000 0.635000 1.535000 ;
    END
  END A0
  PIN A1
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475000 1.580000 4.865000 1.750000 ;
        RECT 4.535000 1.365000 4.865000 1.580000 ;
    END
  END A1
  PIN B0
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595000 1.210000 1.995000 1.380000 ;
        RECT 1.665000 1.380000 1.995000 1.535000 ;
    END
  END B0
  PIN B1
    ANTENNAGATEAREA  0.444000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915000 1.210000 6.155000 1.380000 ;
        RECT 5.985000 1.380000 6.155000 1.615000 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 6.720000 0.245000 ;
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
        RECT 0.000000 3.085000 6.720000 3.575000 ;
    END
  END VPWR
  PIN EQ
    ANTENNADIFFAREA  1.114400 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.885000 0.645000 2.215000 0.655000 ;
        RECT 1.885000 0.655000 2.345000 0.815000 ;
        RECT 1.965000 0.815000 2.345000 0.825000 ;
        RECT 2.175000 0.825000 2.345000 0.840000 ;
        RECT 2.175000 0.840000 4.145000 1.010000 ;
        RECT 3.265000 1.950000 3.595000 2.120000 ;
        RECT 3.345000 1.010000 3.515000 1.950000 ;
        RECT 3.975000 1.010000 4.145000 1.025000 ;
        RECT 3.975000 1.025000 4.575000 1.195000 ;
        RECT 4.325000 0.645000 4.655000 0.815000 ;
        RECT 4.405000 0.815000 4.575000 1.025000 ;
    END
  END EQ
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 6.720000 0.085000 ;
      RECT 0.000000 3.245000 6.720000 3.415000 ;
      RECT 0.095000 2.500000 0.425000 3.245000 ;
      RECT 0.175000 0.085000 0.345000 0.890000 ;
      RECT 0.595000 1.765000 2.885000 1.935000 ;
      RECT 0.595000 1.935000 0.765000 2.645000 ;
      RECT 0.935000 2.500000 1.265000 3.245000 ;
      RECT 1.015000 0.410000 1.185000 1.765000 ;
      RECT 1.455000 0.335000 2.755000 0.455000 ;
      RECT 1.455000 0.455000 1.785000 0.505000 ;
      RECT 1.455000 2.500000 1.785000 2.670000 ;
      RECT 1.535000 0.285000 2.675000 0.335000 ;
      RECT 1.535000 2.135000 3.095000 2.305000 ;
      RECT 1.535000 2.305000 1.705000 2.500000 ;
      RECT 1.535000 2.670000 1.705000 2.675000 ;
      RECT 2.305000 2.500000 2.635000 3.245000 ;
      RECT 2.425000 0.455000 2.755000 0.505000 ;
      RECT 2.715000 1.285000 2.885000 1.765000 ;
      RECT 2.845000 2.500000 3.175000 2.505000 ;
      RECT 2.845000 2.505000 5.075000 2.670000 ;
      RECT 2.925000 0.085000 3.255000 0.465000 ;
      RECT 2.925000 2.305000 3.095000 2.500000 ;
      RECT 2.925000 2.670000 4.995000 2.675000 ;
      RECT 3.685000 1.365000 4.015000 1.750000 ;
      RECT 3.765000 1.750000 3.935000 2.135000 ;
      RECT 3.765000 2.135000 5.945000 2.305000 ;
      RECT 3.895000 0.335000 5.085000 0.455000 ;
      RECT 3.895000 0.455000 4.225000 0.505000 ;
      RECT 3.975000 0.285000 5.005000 0.335000 ;
      RECT 4.745000 2.500000 5.075000 2.505000 ;
      RECT 4.755000 0.455000 5.085000 0.505000 ;
      RECT 5.275000 2.500000 5.605000 3.245000 ;
      RECT 5.355000 0.410000 5.525000 2.135000 ;
      RECT 5.775000 1.950000 5.945000 2.135000 ;
      RECT 5.775000 2.305000 5.945000 2.645000 ;
      RECT 6.195000 0.085000 6.365000 0.890000 ;
      RECT 6.195000 1.975000 6.365000 3.245000 ;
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
      RECT 6.395000 -0.085000 6.565000 0.085000 ;
      RECT 6.395000 3.245000 6.565000 3.415000 ;
  END
END eq2_1
END LIBRARY
