sicring design review
=====================

Each finding of the design reviews of the plan and of the first transistor loop is listed
here with its failing case, its severity, the fix or the reason for none, the test or run
that covers it, and its state. The states are **met** (the named run shows it), **open**
(built, and the named run shows it missed; the figure stands in ``signoff/pending``) and
**not built** (the part that covers it does not exist yet; it stands in
``signoff/pending``). Severity is **high** for a fault that breaks a binding row at some
corner, **medium** for one that erodes a margin or a measurement, and **low** for a
house-rule or documentation fault.

STATE_TABLES
