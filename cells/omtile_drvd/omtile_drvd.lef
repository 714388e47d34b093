# omtile_drvd: LEF view written by omtile.signoff.views from the layout and the schematic
# (omtile_drvd.gds, omtile_drvd.cdl); pins are the <Metal>.pin shapes carrying the port label,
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

MACRO omtile_drvd
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN omtile_drvd 0.000 0.000 ;
  SIZE 11.040 BY 3.360 ;
  SYMMETRY X Y ;
  SITE omtile_site ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 1.125 5.390 1.335 ;
        RECT 5.390 1.125 5.550 1.385 ;
    END
  END X
  PIN EV
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 1.905 9.115 2.115 ;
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
        RECT 9.980 0.655 10.365 2.705 ;
    END
  END Ybar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.100 11.040 3.620 ;
        RECT 0.185 2.430 0.345 3.100 ;
        RECT 1.205 2.430 1.365 3.100 ;
        RECT 2.230 2.430 2.390 3.100 ;
        RECT 4.045 2.430 4.205 3.100 ;
        RECT 5.135 2.430 5.295 3.100 ;
        RECT 6.835 2.430 6.995 3.100 ;
        RECT 8.650 2.430 8.810 3.100 ;
        RECT 9.675 2.430 9.835 3.100 ;
        RECT 10.695 2.430 10.855 3.100 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.260 11.040 0.260 ;
        RECT 0.185 0.260 0.345 0.930 ;
        RECT 1.205 0.260 1.365 0.930 ;
        RECT 4.045 0.260 4.205 0.930 ;
        RECT 5.135 0.260 5.295 0.930 ;
        RECT 6.835 0.260 6.995 0.930 ;
        RECT 9.675 0.260 9.835 0.930 ;
        RECT 10.695 0.260 10.855 0.930 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.390 1.740 0.900 1.950 ;
      RECT 0.645 0.595 0.905 0.945 ;
      RECT 0.645 2.415 0.905 2.765 ;
      RECT 0.900 1.515 1.160 1.950 ;
      RECT 1.160 1.515 1.945 1.725 ;
      RECT 1.670 2.415 1.930 2.765 ;
      RECT 2.435 1.515 3.475 1.725 ;
      RECT 2.690 0.595 2.950 0.945 ;
      RECT 2.690 2.415 2.950 2.765 ;
      RECT 3.200 0.595 3.460 0.945 ;
      RECT 3.200 2.415 3.460 2.765 ;
      RECT 3.655 1.515 4.850 1.725 ;
      RECT 4.575 0.595 4.835 0.945 ;
      RECT 4.575 2.415 4.835 2.765 ;
      RECT 5.595 0.595 5.855 0.945 ;
      RECT 5.595 2.415 5.855 2.765 ;
      RECT 5.730 1.125 9.625 1.335 ;
      RECT 6.190 1.515 7.385 1.725 ;
      RECT 6.205 0.595 6.465 0.945 ;
      RECT 6.205 2.415 6.465 2.765 ;
      RECT 7.565 1.515 8.605 1.725 ;
      RECT 7.580 0.595 7.840 0.945 ;
      RECT 7.580 2.415 7.840 2.765 ;
      RECT 8.090 0.595 8.350 0.945 ;
      RECT 8.090 2.415 8.350 2.765 ;
      RECT 9.095 1.515 9.880 1.725 ;
      RECT 9.110 2.415 9.370 2.765 ;
      RECT 9.880 1.515 10.140 1.950 ;
      RECT 10.135 0.595 10.395 0.945 ;
      RECT 10.135 2.415 10.395 2.765 ;
      RECT 10.140 1.740 10.650 1.950 ;
    LAYER Metal2 ;
      RECT 1.655 2.460 2.965 2.660 ;
      RECT 1.700 1.475 1.900 2.460 ;
      RECT 1.700 2.660 1.900 2.705 ;
      RECT 2.720 0.655 2.920 2.460 ;
      RECT 2.720 2.660 2.920 2.705 ;
      RECT 3.230 0.655 3.430 2.705 ;
      RECT 4.605 0.655 4.805 2.705 ;
      RECT 5.625 0.655 5.825 2.705 ;
      RECT 5.825 1.130 6.020 1.330 ;
      RECT 6.235 0.655 6.435 2.705 ;
      RECT 7.610 0.655 7.810 2.705 ;
      RECT 8.075 2.460 9.140 2.660 ;
      RECT 8.120 0.655 8.320 2.460 ;
      RECT 8.120 2.660 8.320 2.705 ;
      RECT 9.140 1.475 9.340 2.705 ;
      RECT 9.340 2.460 9.385 2.660 ;
  END
END omtile_drvd

END LIBRARY
