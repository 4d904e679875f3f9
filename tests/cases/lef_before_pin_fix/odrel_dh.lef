# Written by odrel.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE odrel_dh
  SYMMETRY X Y ;
  CLASS CORE ;
  SIZE 0.46 BY 5.44 ;
END odrel_dh
END LIBRARY
