VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nokit
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 0.960000 BY 3.330000 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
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
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END nokit
END LIBRARY
