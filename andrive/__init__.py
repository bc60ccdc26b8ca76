"""Thick-oxide 3.3 V cell row for IHP SG13G2."""
