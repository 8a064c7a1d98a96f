# cp: no current at code 3

What: the first DC sweep gave zero up and down current at code 3 only (a development
deck, not kept).

Cause: the cascode gate node of the four-unit leg was named GND, which ngspice takes as
ground; at code 3 its enable switch shorted IREF to ground.

Fix: the leg gate nodes are named GNk and GPk after their code bit. No node in the IP may be
named GND or 0.
