# Attempts at the row zin: at least 4 MOhm at 100 Hz, from the input current

1. First cut, schematic (commit 3bf4730, `.ci/run`): 4.77 MOhm at tt, 4.23 at ss_cold, 5.39 at ff_hot.
2. Drawn capacitor array, chopper quad, chopper gate and gate bias extracted (`.ci/run` on a clean
   clone of commit 476fdd1): 3.99 MOhm at ss_cold, 5.41 at ff_hot. The
   array's Cin top plate carries 111 fF besides Cin (budget 100 fF); its met5 buses over the other
   side's rows and the chopper quad's rails add to it. Not yet attempted: shorter TIN buses (one side
   each), a narrower band under the buses. The row stays pending.
