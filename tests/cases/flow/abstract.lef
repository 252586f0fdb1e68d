VERSION 5.8 ;
MACRO rx_lane
  FOREIGN rx_lane 0 0 ;
  CLASS BLOCK ;
  SIZE 340 BY 340 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  16.72 0 16.86 0.485 ;
    END
  END clk
  PIN data_pop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  20.1 0 20.24 0.485 ;
    END
  END data_pop
  PIN head_valid
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  30.2 0 30.34 0.485 ;
    END
  END head_valid
  PIN rx_word[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  40.2 0 40.34 0.485 ;
    END
  END rx_word[1]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT  13.57 0 15.17 340 ;
    END
  END VDD
END rx_lane
END LIBRARY
