VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN golds_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 8 ;
    - clkinv sky130_fd_sc_hd__inv_1 + SOURCE TIMING + PLACED ( 1000 1000 ) N ;
    - fires\[1\]_inv sky130_fd_sc_hd__inv_1 + PLACED ( 3000 1000 ) N ;
    - lowinv sky130_fd_sc_hd__inv_1 + PLACED ( 5000 1000 ) N ;
    - outinv sky130_fd_sc_hd__inv_1 + PLACED ( 6000 1000 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 7000 1000 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 1000 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 9000 1000 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 11000 1000 ) N ;
END COMPONENTS
PINS 16 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -100 -100 ) ( 100 100 )
        + FIXED ( 100 100 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -100 -100 ) ( 100 100 )
        + FIXED ( 100 300 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
    - rst_n + NET rst_n + DIRECTION INPUT + USE SIGNAL ;
    - fire + NET fire + DIRECTION INPUT + USE SIGNAL ;
    - low + NET low + DIRECTION INPUT + USE SIGNAL ;
    - seg[1] + NET seg[1] + DIRECTION OUTPUT + USE SIGNAL ;
    - seg[2] + NET seg[2] + DIRECTION OUTPUT + USE SIGNAL ;
    - seg[3] + NET seg[3] + DIRECTION OUTPUT + USE SIGNAL ;
    - seg[4] + NET seg[4] + DIRECTION OUTPUT + USE SIGNAL ;
    - seg[5] + NET seg[5] + DIRECTION OUTPUT + USE SIGNAL ;
    - psm + NET psm + DIRECTION OUTPUT + USE SIGNAL ;
    - code[0] + NET code[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - code[1] + NET code[1] + DIRECTION OUTPUT + USE SIGNAL ;
    - code[2] + NET code[2] + DIRECTION OUTPUT + USE SIGNAL ;
    - wend + NET wend + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND ;
END SPECIALNETS
NETS 8 ;
    - clk ( PIN clk ) ( clkinv A ) + USE CLOCK
      + ROUTED met1 ( 1000 1000 ) ( 2000 * )
      NEW li1 ( 1000 1000 ) L1M1_PR_MR ;
    - fire ( PIN fire ) ( fires\[1\]_inv A ) + USE SIGNAL ;
    - low ( PIN low ) ( lowinv A ) + USE SIGNAL ;
    - seg[1] ( PIN seg[1] ) ( clkinv Y ) + USE SIGNAL
      + ROUTED met2 ( 1000 1000 ) ( * 3000 ) ;
    - seg[2] ( PIN seg[2] ) ( fires\[1\]_inv Y ) + USE SIGNAL ;
    - mid\[3\] ( lowinv Y ) ( outinv A ) + USE SIGNAL ;
    - seg[3] ( PIN seg[3] ) ( outinv Y ) + USE SIGNAL ;
    - seg[4] ( PIN seg[4] ) ( tie HI ) + USE SIGNAL ;
END NETS
END DESIGN
