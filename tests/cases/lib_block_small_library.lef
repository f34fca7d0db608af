VERSION 5.7 ;
MACRO nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END nand2_1
MACRO aoi21_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SITE unithd ;
END aoi21_1
END LIBRARY
