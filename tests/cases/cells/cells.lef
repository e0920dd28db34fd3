VERSION 5.7 ;
MACRO cc_tie
  SIZE 1.38 BY 2.72 ;
END cc_tie
MACRO cc_hold
  SIZE 0.92 BY 2.72 ;
END cc_hold
MACRO cc_diode
  SIZE 0.92 BY 2.72 ;
END cc_diode
MACRO cc_diode_under
  SIZE 1.0 BY 2.0 ;
END cc_diode_under
MACRO cc_diode_over
  SIZE 1.0 BY 2.0 ;
END cc_diode_over
MACRO cc_diode_garbled
  SIZE 1.0 BY 2.0 ;
END cc_diode_garbled
MACRO cc_inv
  SIZE 1.38 BY 2.72 ;
END cc_inv
MACRO cc_buf4
  SIZE 4.6 BY 2.72 ;
END cc_buf4
MACRO cc_shift
  SIZE 2.76 BY 2.72 ;
END cc_shift
MACRO cc_loop
  SIZE 1.38 BY 2.72 ;
END cc_loop
MACRO cc_keep
  SIZE 1.84 BY 2.72 ;
END cc_keep
MACRO cc_pulldown
  SIZE 0.92 BY 2.72 ;
END cc_pulldown
MACRO cc_pad
  SIZE 0.92 BY 2.72 ;
END cc_pad
MACRO cc_keep_en
  SIZE 2.3 BY 2.72 ;
END cc_keep_en
END LIBRARY
