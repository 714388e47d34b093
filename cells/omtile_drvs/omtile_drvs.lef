# omtile_drvs: LEF view written by omtile.signoff.views from the layout and the schematic
# (omtile_drvs.gds, omtile_drvs.cdl); pins are the <Metal>.pin shapes carrying the port label,
# OBS is the remaining drawn metal. ANTENNAGATEAREA / ANTENNADIFFAREA (um2): GatPoly & Activ and
# Activ - GatPoly on the pin's net, traced through Cont and the metal stack in the layout.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE omtile_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END omtile_site

MACRO omtile_drvs
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN omtile_drvs 0.000 0.000 ;
  SIZE 7.680 BY 3.360 ;
  SYMMETRY X Y ;
  SITE omtile_site ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.179400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 1.125 2.995 1.335 ;
        RECT 2.995 1.125 3.155 1.385 ;
    END
  END X
  PIN EV
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.965 1.515 5.005 1.725 ;
    END
  END EV
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.547200 ;
    PORT
      LAYER Metal2 ;
        RECT 0.675 0.655 1.060 2.705 ;
    END
  END Y
  PIN Ybar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.547200 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 0.655 7.005 2.705 ;
    END
  END Ybar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.100 7.680 3.620 ;
        RECT 0.185 2.430 0.345 3.100 ;
        RECT 1.205 2.430 1.365 3.100 ;
        RECT 2.740 2.430 2.900 3.100 ;
        RECT 3.760 2.430 3.920 3.100 ;
        RECT 6.315 2.430 6.475 3.100 ;
        RECT 7.335 2.430 7.495 3.100 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.260 7.680 0.260 ;
        RECT 0.185 0.260 0.345 0.930 ;
        RECT 1.205 0.260 1.365 0.930 ;
        RECT 2.230 0.260 2.390 0.930 ;
        RECT 2.740 0.260 2.900 0.930 ;
        RECT 3.760 0.260 3.920 0.930 ;
        RECT 4.780 0.260 4.940 0.930 ;
        RECT 5.290 0.260 5.450 0.930 ;
        RECT 6.315 0.260 6.475 0.930 ;
        RECT 7.335 0.260 7.495 0.930 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.390 1.740 0.900 1.950 ;
      RECT 0.645 0.595 0.905 0.945 ;
      RECT 0.645 2.415 0.905 2.765 ;
      RECT 0.900 1.515 1.160 1.950 ;
      RECT 1.160 1.515 2.455 1.725 ;
      RECT 1.670 0.595 1.930 0.945 ;
      RECT 1.925 1.905 5.755 2.115 ;
      RECT 2.180 2.415 2.440 2.765 ;
      RECT 3.200 0.595 3.460 0.945 ;
      RECT 3.200 2.415 3.460 2.765 ;
      RECT 3.335 1.125 6.265 1.335 ;
      RECT 4.220 0.595 4.480 0.945 ;
      RECT 4.780 2.115 4.940 2.690 ;
      RECT 5.225 1.515 6.520 1.725 ;
      RECT 5.240 2.415 5.500 2.765 ;
      RECT 5.750 0.595 6.010 0.945 ;
      RECT 6.520 1.515 6.780 1.950 ;
      RECT 6.775 0.595 7.035 0.945 ;
      RECT 6.775 2.415 7.035 2.765 ;
      RECT 6.780 1.740 7.290 1.950 ;
    LAYER Metal2 ;
      RECT 1.700 0.655 1.900 1.765 ;
      RECT 2.210 1.475 2.410 2.705 ;
      RECT 3.230 0.655 3.430 2.705 ;
      RECT 3.430 1.130 3.625 1.330 ;
      RECT 4.250 0.655 4.450 2.155 ;
      RECT 5.270 1.475 5.470 2.705 ;
      RECT 5.780 0.655 5.980 1.765 ;
  END
END omtile_drvs

END LIBRARY
