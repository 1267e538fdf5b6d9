# CPU time of the stimulus bridges

The first stimulus turned its 67 word and result bits into voltages with one dac_bridge output a bit and
summed them in B sources. A 10 us run of the cosimulation test took 5.5 s of CPU, against about 1 s without
the stimulus' outputs. Removing the B sources alone saved nothing, while removing the dac_bridge saved
almost all of it: every analog output of a code model is evaluated at every Newton iteration.

Each word is now a sum on a real event node. A real node adds up the values of its drivers, so every bit
drives the word's node through a d_to_real with its own weight, and one real_to_v makes the voltage. The
scale bit keeps a dac_bridge, and the column targets are B sources of two voltages. The same 10 us run now
takes about 1.3 s of CPU, and the answers did not change.
