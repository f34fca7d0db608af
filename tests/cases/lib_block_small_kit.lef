VERSION 5.7 ;
SITE unithd
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__tapvpwrvgnd_1
MACRO sky130_fd_sc_hd__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__fill_1
MACRO sky130_fd_sc_hd__fill_4
  CLASS CORE SPACER ;
  SIZE 1.840 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__fill_4
MACRO sky130_fd_sc_hd__decap_3
  CLASS CORE SPACER ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__decap_3
END LIBRARY
