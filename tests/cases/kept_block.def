# ==============================================================================
# kept_block.def : small routed DEF that keeps kept_block.v
# ==============================================================================
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN kept_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30720 20160 ) ;
ROW ROW_0 ucSlice 4800 5040 N DO 44 BY 1 STEP 480 0 ;
ROW ROW_1 ucSlice 4800 10080 FS DO 44 BY 1 STEP 480 0 ;
COMPONENTS 16 ;
    - FILLER_0_0 ucFILL + SOURCE DIST + PLACED ( 4800 5040 ) N ;
    - FILLER_0_1 ucFILL + SOURCE DIST + PLACED ( 5280 5040 ) N ;
    - TAP_0 ucTAP + SOURCE DIST + PLACED ( 5760 5040 ) N ;
    - input1 ucBUF_X2 + SOURCE TIMING + PLACED ( 6240 5040 ) N ;
    - input2 ucBUF_X2 + SOURCE TIMING + PLACED ( 9120 5040 ) N ;
    - input3 ucBUF_X2 + SOURCE TIMING + PLACED ( 12000 5040 ) N ;
    - kept_block ucTIELO + SOURCE TIMING + PLACED ( 14880 5040 ) N ;
    - kept_block_1 ucTIELO + SOURCE TIMING + PLACED ( 16800 5040 ) N ;
    - output4 ucBUF_X2 + SOURCE TIMING + PLACED ( 18720 5040 ) N ;
    - output5 ucBUF_X2 + SOURCE TIMING + PLACED ( 21600 5040 ) N ;
    - output6 ucBUF_X2 + SOURCE TIMING + PLACED ( 24480 5040 ) N ;
    - u_done ucEMC8_SA + PLACED ( 4800 10080 ) FS ;
    - u_hi ucTIEHI + PLACED ( 15840 10080 ) FS ;
    - u_or ucTH12 + PLACED ( 17760 10080 ) FS ;
    - u_reg0 ucC2 + PLACED ( 20640 10080 ) FS ;
    - u_reg1 ucC2 + PLACED ( 24960 10080 ) FS ;
END COMPONENTS
PINS 9 ;
    - a[0] + NET a[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 6480 360 ) N ;
    - a[1] + NET a[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 9360 360 ) N ;
    - done + NET done + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 24720 19800 ) N ;
    - hi + NET hi + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 14700 ) N ;
    - lo + NET net7 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 15120 360 ) N ;
    - q[0] + NET q[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 18960 19800 ) N ;
    - q[1] + NET q[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 21840 19800 ) N ;
    - req + NET req + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 12240 360 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -600 -9600 ) ( 600 9600 )
        + FIXED ( 10800 10080 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 480 + SHAPE FOLLOWPIN ( 4800 10080 ) ( 25920 10080 ) ;
END SPECIALNETS
NETS 16 ;
    - a[0] ( PIN a[0] ) ( input1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 6480 360 ) ( * 6000 ) Via1_DV ;
    - a[1] ( PIN a[1] ) ( input2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 9360 360 ) ( * 6000 ) Via1_DV ;
    - any ( u_or Z ) ( u_done I1 ) ( u_done I3 ) ( u_done I4 ) ( u_done I5 )
      ( u_done I6 ) ( u_done I7 ) ( u_done I8 ) + USE SIGNAL
      + ROUTED Metal2 ( 18240 11760 ) ( * 12600 ) Via2_VH
      NEW Metal3 ( 5280 12600 ) ( 18240 * ) ;
    - done ( PIN done ) ( output6 X ) + USE SIGNAL ;
    - hi ( PIN hi ) ( u_hi Y ) + USE SIGNAL ;
    - net1 ( input1 X ) ( u_reg0 A ) + USE SIGNAL ;
    - net2 ( input2 X ) ( u_reg1 A ) + USE SIGNAL ;
    - net3 ( input3 X ) ( u_reg1 B ) ( u_reg0 B ) + USE SIGNAL ;
    - net4 ( u_reg0 Z ) ( u_or A ) ( output4 A ) + USE SIGNAL ;
    - net5 ( u_reg1 Z ) ( u_done I2 ) ( output5 A ) + USE SIGNAL ;
    - net6 ( u_done Z ) ( output6 A ) + USE SIGNAL ;
    - net7 ( PIN lo ) ( kept_block Y ) + USE SIGNAL ;
    - net8 ( kept_block_1 Y ) ( u_or B ) + USE SIGNAL ;
    - q[0] ( PIN q[0] ) ( output4 X ) + USE SIGNAL ;
    - q[1] ( PIN q[1] ) ( output5 X ) + USE SIGNAL ;
    - req ( PIN req ) ( input3 A ) + USE SIGNAL ;
END NETS
END DESIGN
