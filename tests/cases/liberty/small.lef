VERSION 5.7 ;
MACRO sky130_fd_io__top_other
  CLASS PAD ;
  SIZE 5.000 BY 7.000 ;
END sky130_fd_io__top_other
MACRO sky130_fd_io__top_gpiov2
  CLASS PAD ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.500 BY 40.000 ;
END sky130_fd_io__top_gpiov2
END LIBRARY
