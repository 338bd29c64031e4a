* nextstage_load: the load that each LNA output drives, per side (specification, Definitions,
* "Next stage's load"): the following transconductor's gate, 200 fF to ground, in parallel with
* its 10 kohm bias resistor to AC ground. Ideal elements: it models a part outside the core.
.subckt nextstage_load out acgnd
Cgate out 0 200f
Rbias out acgnd 10k
.ends nextstage_load
