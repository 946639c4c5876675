Floating nodes stop the guard-delay operating point
===================================================

The guard bench failed to find an operating point at sf_cold ('timestep too
small' after gmin and source stepping), and an earlier cut failed the same
way at tt. In both cases a node of guard_delay was tied to nothing but off
devices at rest: the node between the foot and the done device while the
bias was off, and, at sf_cold, the plate of each deselected code capacitor,
whose transmission gate was off on both sides. At -40 C the off currents are
too small to define such a node.

The stack node is tied to VSS by a minimum NMOS driven by runb, and each
code capacitor by a minimum NMOS driven by its inverted code bit, so every
node of the block sits on a rail while the bias is off. The guard bench now
converges at all five corners. The replica bench, with 18 cells preset by
.ic, also needs more Newton iterations (itl1=500) at sf_cold, which the deck
sets.
