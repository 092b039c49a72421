# Attempts at the row settle: tracking within 1 % of peak from 2 ms, DC included

Analysis (design-review R3): while FAST is high the servo follows part of the 200 Hz tone; when FAST
falls that part stays as DC and decays with the 0.5 Hz corner. The settle row counts it.

1. First cut with the DSL's FAST booster (`signoff sim signoff/commuta.toml chain --corner tt`):
   track_err 31-150 %, track_ac 2.3-3.4 %, out_dc 14-76 mV at tt; the DSL's FAST-to-slow switch also
   moves OUT by about 35 mV (quiet at tt). Not yet attempted: a lower FAST gain with the booster doing
   the slewing, a smaller mode-switch step. The row stays unmet.
