# omtile_edge: LEF view written by omtile.signoff.views from the layout and the schematic
# (omtile_edge.gds, omtile_edge.cdl); pins are the <Metal>.pin shapes carrying the port label,
# OBS is the remaining drawn metal. ANTENNAGATEAREA / ANTENNADIFFAREA (um2): GatPoly & Activ and
# Activ - GatPoly on the pin's net, traced through Cont and the metal stack in the layout.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO omtile_edge
  CLASS ENDCAP PRE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN omtile_edge 0.000 0.000 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.100 0.960 3.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.260 0.960 0.260 ;
    END
  END VSS
END omtile_edge

END LIBRARY
