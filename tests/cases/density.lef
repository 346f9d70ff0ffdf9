# Technology LEF cut down to the current densities, for the layout script's tests.
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0.20 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal2

LAYER Poly
  TYPE MASTERSLICE ;
END Poly

LAYER Metal9
  TYPE ROUTING ;
  WIDTH 0.20 ;
END Metal9
