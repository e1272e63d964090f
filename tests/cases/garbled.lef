VERSION 5.8 ;
MACRO dac_caparray
  CLASS BLOCK ;
  SIZE 10 BY
