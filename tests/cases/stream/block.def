VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 6660 ) ;
ROW ROW_0 unit 0 0 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 unit 0 3330 FS DO 30 BY 1 STEP 480 0 ;
VIAS 4 ;
    - via2_3_1600_480_1_5_320_320 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  ;
    - via3_4_1600_480_1_4_400_400 + VIARULE M2M3_PR + CUTSIZE 200 200  + LAYERS met2 via2 met3  + CUTSPACING 200 200  + ENCLOSURE 40 85 65 65  + ROWCOL 1 4  ;
    - via4_5_1600_480_1_4_400_400 + VIARULE M3M4_PR + CUTSIZE 200 200  + LAYERS met3 via3 met4  + CUTSPACING 200 200  + ENCLOSURE 90 60 100 65  + ROWCOL 1 4  ;
    - via5_6_1600_1600_1_1_1600_1600 + VIARULE M4M5_PR + CUTSIZE 800 800  + LAYERS met4 via4 met5  + CUTSPACING 800 800  + ENCLOSURE 400 190 310 400  ;
END VIAS
COMPONENTS 4 ;
    - tap0 sky130_fd_sc_hs__tapvpwrvgnd_1 + FIXED ( 480 0 ) N ;
    - tap1 sky130_fd_sc_hs__tapvpwrvgnd_1 + FIXED ( 480 3330 ) FS ;
    - u1 xor2_1 + PLACED ( 960 0 ) N ;
    - u2 sky130_fd_sc_hs__inv_1 + PLACED ( 5280 0 ) N ;
END COMPONENTS
PINS 5 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met4 ( -800 -400 ) ( 800 400 )
        + FIXED ( 10000 6260 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -800 -800 ) ( 800 800 )
        + FIXED ( 13600 3330 ) N ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + PLACED ( 1500 500 ) N ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -300 -150 ) ( 300 150 )
        + PLACED ( 300 2800 ) N ;
    - z + NET z + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + PLACED ( 7500 6160 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( PIN VGND ) ( * VGND ) ( * VNB ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 14400 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 6660 ) ( 14400 6660 )
      NEW met4 1600 + SHAPE STRIPE ( 10000 0 ) ( 10000 6660 )
      NEW met3 330 + SHAPE DRCFILL ( 9210 6660 ) ( 10790 6660 )
      NEW met3 0 + SHAPE STRIPE ( 10000 6660 ) via4_5_1600_480_1_4_400_400
      NEW met2 0 + SHAPE STRIPE ( 10000 6660 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 10000 6660 ) via2_3_1600_480_1_5_320_320 ;
    - VPWR ( PIN VPWR ) ( * VPWR ) ( * VPB ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 3330 ) ( 14400 3330 )
      NEW met4 1600 + SHAPE STRIPE ( 12400 0 ) ( 12400 6660 )
      NEW met5 1600 + SHAPE STRIPE ( 0 3330 ) ( 14400 3330 )
      NEW met4 0 + SHAPE STRIPE ( 12400 3330 ) via5_6_1600_1600_1_1_1600_1600
      NEW met3 0 + SHAPE STRIPE ( 12400 3330 ) via4_5_1600_480_1_4_400_400
      NEW met2 0 + SHAPE STRIPE ( 12400 3330 ) M2M3_PR
      NEW met1 0 + SHAPE STRIPE ( 12400 3330 ) via2_3_1600_480_1_5_320_320
      NEW met1 0 + SHAPE STRIPE ( 13000 3330 ) M1M2_PR ;
END SPECIALNETS
NETS 4 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 1500 500 0 ) ( * 1665 ) M1M2_PR
      NEW met1 ( 1500 1665 ) ( 2755 * )
      NEW li1 ( 2755 1665 ) L1M1_PR ;
    - b ( PIN b ) ( u1 B ) + USE SIGNAL
      + ROUTED met3 ( 300 2800 0 ) ( 1000 * ) ( * 2400 ) M2M3_PR
      NEW met2 ( 1000 2400 ) ( * 1295 ) M1M2_PR
      NEW met1 TAPER ( 1000 1295 ) ( 1315 * ) L1M1_PR_MR ;
    - y ( u1 X ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 3600 740 ) ( 4600 * ) M1M2_PR ( * 2400 ) ( 5750 * ) M1M2_PR ( * 1540 ) L1M1_PR
      NEW li1 ( 3600 740 ) L1M1_PR
      NEW met1 ( 4600 740 ) RECT ( -200 -70 0 70 ) ;
    - z ( u2 Y ) ( PIN z ) + USE SIGNAL
      + ROUTED li1 ( 6430 2500 ) L1M1_PR_R
      NEW met1 ( 6430 2500 ) ( 7500 * ) M1M2_PR
      NEW met2 ( 7500 2500 ) ( * 6660 0 ) ;
END NETS
END DESIGN
