# omtile_plb: LEF view written by omtile.signoff.views from the layout and the schematic
# (omtile_plb.gds, omtile_plb.cdl); pins are the <Metal>.pin shapes carrying the port label,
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

MACRO omtile_plb
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN omtile_plb 0.000 0.000 ;
  SIZE 4.320 BY 3.360 ;
  SYMMETRY X Y ;
  SITE omtile_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 1.305 0.580 1.465 ;
        RECT 0.335 1.775 1.390 1.985 ;
        RECT 0.370 1.465 0.530 1.775 ;
        RECT 1.340 2.225 1.600 2.385 ;
        RECT 1.390 1.775 1.550 2.225 ;
    END
  END A
  PIN Abar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.720 2.225 2.980 2.385 ;
        RECT 2.770 1.775 2.930 2.225 ;
        RECT 2.930 1.775 3.985 1.985 ;
        RECT 3.740 1.305 4.000 1.465 ;
        RECT 3.790 1.465 3.950 1.775 ;
    END
  END Abar
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.225 0.580 2.385 ;
        RECT 0.370 2.385 0.530 2.695 ;
        RECT 0.370 2.695 2.025 2.855 ;
        RECT 1.340 1.305 2.025 1.465 ;
        RECT 1.780 1.465 2.025 2.695 ;
    END
  END B
  PIN Bbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.305 2.980 1.465 ;
        RECT 2.295 1.465 2.540 2.695 ;
        RECT 2.295 2.695 3.790 2.855 ;
        RECT 3.740 2.225 4.000 2.385 ;
        RECT 3.790 2.385 3.950 2.855 ;
    END
  END Bbar
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.500 3.745 0.710 ;
    END
  END S
  PIN Sbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.890 3.745 1.100 ;
    END
  END Sbar
  PIN O
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.228000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.240 1.060 2.450 ;
    END
  END O
  PIN Obar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.228000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 1.240 3.460 2.450 ;
    END
  END Obar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.100 4.320 3.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.260 4.320 0.260 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.280 1.105 1.595 ;
      RECT 0.815 2.200 1.105 2.515 ;
      RECT 3.215 1.280 3.505 1.595 ;
      RECT 3.215 2.200 3.505 2.515 ;
  END
END omtile_plb

END LIBRARY
