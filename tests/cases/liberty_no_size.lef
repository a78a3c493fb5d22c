VERSION 5.7 ;
MACRO dipsel__plat_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END dipsel__plat_1
END LIBRARY
