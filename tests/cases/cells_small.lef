VERSION 5.7 ;
MACRO cells_inv_2
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END cells_inv_2
MACRO cells_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
  END A
END cells_inv
MACRO cells_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END cells_nosize
END LIBRARY
