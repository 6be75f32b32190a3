"""Redit: TIMED register cells for IHP SG13G2, drawn in gdstk."""
