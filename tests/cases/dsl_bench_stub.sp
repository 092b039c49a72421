* dsl bench stub: XP-XN and VDP-VDN with a known step and drift, measured by benches/dsl.sp's own lines
* XP-XN: 0.5 V plus 1 V/s, plus STEP from 0.3 ms on. VDP-VDN: 0.49 V plus DRIFT over every 6 ms.
.subckt holder dum
VXP xp 0 PWL(0 0.5 0.3m {0.5 + 0.3m} 0.30001m {0.5 + 0.30001m + STEP} 6.8m {0.5 + 6.8m + STEP})
VXN xn 0 0
RD dum 0 1k
.ends
XD dum holder
VDP vdp 0 PWL(0 0.49 6.8m {0.49 + DRIFT * 6.8 / 6})
VDN vdn 0 0
