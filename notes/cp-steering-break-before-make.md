# cp: twice the up current for short net pulses at slow and cold

**What failed.** The pump's charge for a net UP or DN width beyond the PFD's reset pulse,
read through the real PFD and kit clock buffers at ss, -40 C, 1.71 V (the sweeps' ss_cold
crossing; `benches/pump.py` with net widths of 50 to 400 ps, a driver not kept), gave an
effective up current of 40 uA at 50 ps and 24 uA at 400 ps at code 0, against 18.3 uA at
DC, and down currents of 20 to 25 uA: the model bench printed 20 % up/down mismatch there.
At tt the same run gave 19 to 24 uA both ways.

**Cause.** Each steering switch is a transmission gate whose two halves are driven by the
NOR (true) and NAND (complement) outputs. The dump switch's NMOS half turns off early in
the NAND's fall and the VCP switch's low-Vt PMOS half turns on only near its end, and the
same holds for the NOR's rise; at ss, cold and low supply the NOR's series PMOS stretched
its edge to about 200 ps. For that long the cascode nodes X and Y float, swing 60 to 70 mV
under their sources' currents, and return the stored charge to VCP with a split that
depends on how the UP and DN edges overlap.

**Fix.** The steering gates are three times stronger (NOR series PMOS 12/0.15, NAND series
NMOS 4/0.15), so the float lasts a few tens of picoseconds. The same run gives 18 to 19 uA
up and 16 to 19 uA down for 100 to 400 ps at ss, -40 C, 1.71 V, code 0 (55 to 58 uA at code
8), and 18.5 to 22 uA at tt. The zero-width charge a cycle moved from -0.45 fC to +2.6 fC at
tt, which the loop holds as about 130 ps of static phase at code 0. A 50 ps net pulse still
delivers 11 to 14 uA at ss cold, a small dead band left open.
