# lf: the phase error settled too slowly for the loop bench's time budget

**What failed.** The loop bench runs the transistor loop until VCTRL's slope is under
4 mV/us and the 32-cycle mean of the phase error moves under 10 ps/us. With the first
filter (R1 12.5 k, C1 50.9 pF, zero at 250 kHz), the time-domain loop model
(`model/loop.py`, Icp x Kvco from 12,000 to 13,500 uA MHz/V, 1 to 4 % start offsets; a
script not kept) met the slope after 1.5 us but the phase criterion only after 4 to 4.5 us.
At the slow corner a microsecond of transistor loop costs about 5 minutes, so the run would
not fit its 30 minutes.

**Cause.** After a frequency step the phase error decays on the slow closed-loop pole next
to the zero, with a time constant near R1 C1 (0.64 us): from about a nanosecond to the 6 ps
that a 10 ps/us drift allows takes five time constants.

**Fix.** C1 = 32 pF (zero at 400 kHz, R1 C1 = 0.40 us) and C2 = C1/57 = 0.56 pF. The same
model settles by 3.0 us in every case. In the sampled loop model (`model/zdomain.py`) the
bandwidth window of 1.5 to 4.5 MHz is Icp x Kvco of 8,300 to 24,500 uA MHz/V (it was 8,400
to 20,600), with 64 to 68 degrees of phase margin and 0.9 to 1.9 dB of peaking, and C1
takes 37 % less area.
