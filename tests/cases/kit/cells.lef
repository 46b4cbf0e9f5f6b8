MACRO sky130_fd_sc_hd__buf_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__buf_1

MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
END sky130_fd_sc_hd__inv_1

MACRO sky130_fd_sc_hd__and2_1
  CLASS CORE ;
  SIZE 1.840 BY ;
END sky130_fd_sc_hd__and2_1

END LIBRARY
