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

Two more trials at tt, 125 C, band 3 (the same deck, not kept), each on ip/vco.spice of main:

| change | bias and band bank at 1 MHz | at 3 MHz |
|---|---|---|
| none | -76.0 dBc/Hz | 3.2e4 Hz^2/Hz |
| VBP capacitor 80 x 80 um instead of 20 x 20 um, which slows the bank servo | -79.3 dBc/Hz | 4.5e3 Hz^2/Hz |
| and the replica current sources and their diodes at four times the area, and the triode servo's unit reference fed through a 1 Mohm, 2 pF filter | -80.5 dBc/Hz | 2.0e3 Hz^2/Hz |

With the larger capacitor alone, the model's jitter at tt, 125 C falls from 64.7 to 45.9 ps
(the model bench's parameter file of that corner, its bias noise scaled by the measured
change), because the flicker of the replica currents below 1 MHz still passes the loop
between its zero and its crossover. With the second change the ring ran 2.3 % slower, and
xrsb, xrsa and xnra still lead below 1 MHz, now with white noise that is large against their
6.5 and 19.5 uA. Above 2 MHz the level control's output mirror (xln2) leads, and it carries
the tuning signal, so it cannot be filtered.

**Fix.** Not made. The ring alone gives 10.4 ps and the level control 14.0 ps at tt, 125 C,
so no change to the bias lines alone meets the 12 ps limit. The VCO needs a noise redesign:
more current in the ring, a quieter level control, and a bank servo whose reference currents
are several times larger and whose bandwidth sits well below the loop's, with a bank switch
that does not share charge with VBP. The jitter row stays pending with these figures.
