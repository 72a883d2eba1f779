VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE wc_bit
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END wc_bit

END LIBRARY
