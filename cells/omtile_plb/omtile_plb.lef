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

SITE omtile_tile
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 3.840 BY 3.360 ;
END omtile_tile

MACRO omtile_plb
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN omtile_plb 0.000 0.000 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE omtile_tile ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 1.685 1.440 1.845 ;
    END
  END A
  PIN Abar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 1.685 3.580 1.845 ;
    END
  END Abar
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 1.215 1.830 2.765 ;
    END
  END B
  PIN Bbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 1.215 2.170 2.765 ;
    END
  END Bbar
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 0.505 3.375 0.665 ;
    END
  END S
  PIN Sbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 0.845 3.375 1.005 ;
    END
  END Sbar
  PIN O
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.228000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 1.150 0.950 2.360 ;
    END
  END O
  PIN Obar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.228000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.890 1.150 3.090 2.360 ;
    END
  END Obar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.100 3.840 3.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.260 3.840 0.260 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.210 1.215 0.470 1.375 ;
      RECT 0.210 2.135 0.470 2.295 ;
      RECT 0.260 1.375 0.420 1.685 ;
      RECT 0.260 2.295 0.420 2.765 ;
      RECT 0.420 2.605 1.670 2.765 ;
      RECT 0.705 1.190 0.995 1.505 ;
      RECT 0.705 2.110 0.995 2.425 ;
      RECT 1.230 1.215 1.670 1.375 ;
      RECT 1.230 2.135 1.490 2.295 ;
      RECT 1.280 1.845 1.440 2.135 ;
      RECT 2.170 1.215 2.610 1.375 ;
      RECT 2.170 2.605 3.420 2.765 ;
      RECT 2.350 2.135 2.610 2.295 ;
      RECT 2.400 1.845 2.560 2.135 ;
      RECT 2.845 1.190 3.135 1.505 ;
      RECT 2.845 2.110 3.135 2.425 ;
      RECT 3.370 1.215 3.630 1.375 ;
      RECT 3.370 2.135 3.630 2.295 ;
      RECT 3.420 1.375 3.580 1.685 ;
      RECT 3.420 2.295 3.580 2.765 ;
    LAYER Metal2 ;
      RECT 1.580 0.000 1.780 3.360 ;
      RECT 2.060 0.000 2.260 3.360 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 3.840 1.360 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END omtile_plb

END LIBRARY
