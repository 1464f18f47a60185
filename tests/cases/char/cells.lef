VERSION 5.7 ;
MACRO cell_inv
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END cell_inv
MACRO cell_garbled
  SIZE wide BY 2.720 ;
END cell_garbled
MACRO cell_nosize
  CLASS CORE ;
END cell_nosize
END LIBRARY
