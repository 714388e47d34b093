# omtile_plb: LEF view written by omtile.signoff.views from the layout and the schematic
# (omtile_plb.gds, omtile_plb.cdl); pins are the <Metal>.pin shapes carrying the port label,
# OBS is the remaining drawn metal.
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
    PORT
      LAYER Metal1 ;
        RECT 0.260 1.660 1.440 1.820 ;
    END
  END A
  PIN Abar
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 1.660 3.580 1.820 ;
    END
  END Abar
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 1.190 1.830 2.740 ;
    END
  END B
  PIN Bbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 1.190 2.170 2.740 ;
    END
  END Bbar
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 0.480 3.375 0.640 ;
    END
  END S
  PIN Sbar
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 0.820 3.375 0.980 ;
    END
  END Sbar
  PIN O
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 1.125 0.950 2.335 ;
    END
  END O
  PIN Obar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.890 1.125 3.090 2.335 ;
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
      RECT 0.210 1.190 0.470 1.350 ;
      RECT 0.210 2.110 0.470 2.270 ;
      RECT 0.260 1.350 0.420 1.660 ;
      RECT 0.260 2.270 0.420 2.740 ;
      RECT 0.420 2.580 1.670 2.740 ;
      RECT 0.705 1.165 0.995 1.480 ;
      RECT 0.705 2.085 0.995 2.400 ;
      RECT 1.230 1.190 1.670 1.350 ;
      RECT 1.230 2.110 1.490 2.270 ;
      RECT 1.280 1.820 1.440 2.110 ;
      RECT 2.170 1.190 2.610 1.350 ;
      RECT 2.170 2.580 3.420 2.740 ;
      RECT 2.350 2.110 2.610 2.270 ;
      RECT 2.400 1.820 2.560 2.110 ;
      RECT 2.845 1.165 3.135 1.480 ;
      RECT 2.845 2.085 3.135 2.400 ;
      RECT 3.370 1.190 3.630 1.350 ;
      RECT 3.370 2.110 3.630 2.270 ;
      RECT 3.420 1.350 3.580 1.660 ;
      RECT 3.420 2.270 3.580 2.740 ;
    LAYER Metal2 ;
      RECT 1.580 0.000 1.780 3.360 ;
      RECT 2.060 0.000 2.260 3.360 ;
    LAYER Metal3 ;
      RECT 0.000 1.160 3.840 1.360 ;
      RECT 0.000 1.580 3.840 1.780 ;
  END
END omtile_plb

END LIBRARY
