"""Characterisation with ngspice on Magic-extracted netlists: NLDM Liberty
(``nldm``), skewed-inverter thresholds (``skew``), clock-buffer drive
(``clkdrive``), the hs comparison (``compare``), re-simulation check
(``check``) and the report (``report``).  CLI: ``python -m amrail.char``."""
