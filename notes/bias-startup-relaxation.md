# bias: the core and its start-up circuit oscillated

What: after PDB rose, the core's gates moved by 50 to 100 mV with a period of about 1 us
and never settled (a development deck at tt, not kept).

Cause: the start-up sense device (NMOS on NA) was too weak against the start-up node's
pull-up at the core's operating point, so the start-up node crept up, the kick turned on
again and pulled the core up, and so on.

Fix: the sense device is 4/0.5 um and the pull-up is 0.42/20 um (well under 1 uA); the
start-up node now rests at 3 mV once the core runs, at every corner.
