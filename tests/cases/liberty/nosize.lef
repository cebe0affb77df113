VERSION 5.7 ;
MACRO sky130_fd_io__top_gpiov2
  CLASS PAD ;
  ORIGIN 0.000 0.000 ;
END sky130_fd_io__top_gpiov2
END LIBRARY
