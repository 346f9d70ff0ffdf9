# A current density with its value left out.
LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE ;
END Metal2
