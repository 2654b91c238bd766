VERSION 5.7 ;
MACRO amp
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN in
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.000 1.000 5.000 ;
    END
  END in
  PIN out
    PORT
      LAYER Metal2 ;
        RECT 9.000 4.000 10.000 5.000 ;
    END
  END out
  PIN vdd
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.000 10.000 10.000 ;
    END
  END vdd
  PIN gnd
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 0.000 10.000 2.000 ;
    END
  END gnd
  PIN vb
    PORT
      LAYER Metal3 ;
        RECT 4.000 9.000 5.000 10.000 ;
    END
  END vb
  PIN b1
    PORT
      LAYER Metal2 ;
        RECT 3.000 4.000 4.000 5.000 ;
    END
  END b1
  OBS
      LAYER Metal1 ;
        RECT 2.000 3.000 8.000 6.000 ;
  END
END amp
END LIBRARY
