# Two macros for twin_area_from_lef (tests/unit/kit/inputs_test.cpp), laid out
# as the kit's sky130_fd_sc_hd.lef lays them out; the tests write copies with
# the inverter's SIZE line garbled.
VERSION 5.7 ;
MACRO tockchar_test_other
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
END tockchar_test_other
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__inv_1
END LIBRARY
