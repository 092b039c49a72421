# Attempts at the row noise: at most 1.0 uVrms over 0.5-100 Hz, source included

1. First cut, measured only (`signoff sim signoff/commuta.toml noise --corner tt`, .noise estimate
   folded by benches/noise.py): 1.56 uVrms at tt (vn_gm1 1.01, vn_dsl 1.06, vn_src 0.57); Gm1-frame
   white level 89 nV/rtHz, dominated by the fold sinks (W=12 L=4 at 6 uA: gm about 60 uS each) and
   the DSL buffers' flicker noise. No design change aimed at this row yet.
