"""Device sizes (um): (wn, wp, l) per stage.  Chosen by the ngspice bench
`amrail.char.skew` (reports/cells.md gives the measured thresholds); the
three single-stage inverters share one input capacitance (wn + wp = 1.26 um)."""
INV_1 = (0.52, 0.74, 0.15)
INV_HS_1 = (0.36, 0.90, 0.15)     # high skew: rising output favoured
INV_LS_1 = (0.74, 0.52, 0.15)     # low skew: falling output favoured
CLKBUF_IN = (0.52, 0.74, 0.15)
CLKBUF_OUT = (0.74, 1.10, 0.15)
TIE = (0.42, 0.42, 0.15)
