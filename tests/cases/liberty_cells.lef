VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dipsel__plat_10
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.720 ;
  SITE unithd ;
END dipsel__plat_10
MACRO dipsel__plat_1
  CLASS CORE ;
  FOREIGN dipsel__plat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.645 1.335 1.995 1.525 ;
    END
  END D
END dipsel__plat_1
END LIBRARY
