# vco: the bank servo's reference currents dominate the jitter

**What failed.** With the control lines' noise measured as open-circuit voltages
(notes/bench-noise-servo-steps.md), the model bench at tt, 125 C gave 55.4 ps of jitter
against the 12 ps limit, 53.3 ps of it from the VCO's bias and band bank (model bench on
commit 2c96366 of the model branch). At 1 MHz that source is -76.0 dBc/Hz against -92.0 for
the ring's own noise.

**Cause.** The largest parts of the frequency noise on the control lines at 1 MHz come from
the bank replica servo's reference: the current sources of the two replicas (xrsb, xrsa),
their mirror diode (xnra), the tail unit line's diode (xnmx) and the smaller replica's feed
(xnrx). The servo holds the replicas' conductance at a current over a voltage, so any noise
in those currents becomes noise of VBP inside the servo's bandwidth, and VBP moves the ring
by -616 MHz/V. Small long devices at 6.5 to 19.5 uA carry a large relative noise.

A filter between the servo and the ring's VBP line was tried (500 kohm res_xhigh_po and a
60 x 60 um MIM capacitor after the servo, which kept its replicas on the unfiltered node; deck
not kept). The bias noise at 1 MHz fell only to -85.1 dBc/Hz, because xnmx and the triode
servo's reference (xrus) then lead through VTRI. The VBP line also carries the gate current
of the low-Vt bank devices, 139 nA at 27 C and 59 nA at 125 C (operating point with VBP
forced), which put 29 mV across the filter resistor and moved band 3 from 792 to 761 MHz.
A series resistor large enough to filter below the loop's bandwidth therefore cannot carry
that current without a temperature-dependent offset. In the design as it is, a switch from
band 7 to band 8 settles within 0.1 us at tt, 125 C (the same deck with a band switch, not
kept), and a slow VBP would stretch that toward the band search's count window.

**Fix.** Not made. The bank servo's reference must be quieter at its source (larger
currents over larger, degenerated devices), or the servo's bandwidth lowered with a bank
switch that does not share charge with VBP. The jitter row stays pending with these figures.
