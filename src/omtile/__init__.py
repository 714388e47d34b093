"""Omtile: tiled dual-rail SDMLp logic-array macro for IHP SG13G2."""
