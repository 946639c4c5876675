Mismatch transient stopped at sf_cold
=====================================

In a sign-off run the model bench stopped at sf_cold: the transient of its
mismatch deck ended with "timestep too small" at 3.7 ns, on the branch of the
hold copies' bitline source. Earlier runs at sf_cold had passed. The
end-path change of ``doc/failures/model_fault_end_path.rst`` had moved the
transient's end time a little, and with it the time steps.

The deck held two sets of copies: 100 cells in hold for the butterflies,
whose released nodes are held only by femtoamperes at -40 C with gmin at
1e-15 S, and 100 follower cells for node A. The transient solved both, and
the hold copies, which the transient does not use, made it fragile.

The butterflies and the follower transient are now two decks,
``hold_mismatch`` (seed 11) and ``follower_mismatch`` (seed 12), so the
transient holds only the driven follower cells.
