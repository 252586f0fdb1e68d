# Test input written for tests/test_flow.py: two cells under the kit's names, with made-up
# sizes and antenna areas.
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__buf_4
  CLASS CORE ;
  SIZE  3.000000 BY  3.000000 ;
  PIN A
    ANTENNAGATEAREA  0.200000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    ANTENNADIFFAREA  0.800000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END sky130_fd_sc_hd__buf_4
MACRO sky130_fd_sc_hd__and2_1
  CLASS CORE ;
  SIZE  2.000000 BY  3.000000 ;
  PIN A
    ANTENNAGATEAREA  0.100000 ;
    DIRECTION INPUT ;
  END A
  PIN B
    ANTENNAGATEAREA  0.100000 ;
    DIRECTION INPUT ;
  END B
  PIN X
    ANTENNADIFFAREA  0.400000 ;
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__and2_1
