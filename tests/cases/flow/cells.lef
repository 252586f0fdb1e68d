VERSION 5.7 ;
MACRO sky130_fd_sc_hd__buf_4
  CLASS CORE ;
  SIZE  2.760000 BY  2.720000 ;
  PIN A
    ANTENNAGATEAREA  0.247500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    ANTENNADIFFAREA  0.891000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END sky130_fd_sc_hd__buf_4
MACRO sky130_fd_sc_hd__and2_1
  CLASS CORE ;
  SIZE  2.300000 BY  2.720000 ;
  PIN A
    ANTENNAGATEAREA  0.126000 ;
    DIRECTION INPUT ;
  END A
  PIN B
    ANTENNAGATEAREA  0.126000 ;
    DIRECTION INPUT ;
  END B
  PIN X
    ANTENNADIFFAREA  0.429000 ;
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__and2_1
