# Inputs for tests/test_layout.py

Written for these tests, small.  The `*.report` files are short texts shaped like the
report netgen writes for `lvs` (only the parts the verdict reader looks at);
they are not copies of a run.  The `magic_*.spice` files are tiny netlists
shaped like Magic's sim-style output (an inverter), made to exercise the
substrate/well placement and the floating-node check.

- lvs_good.report: a comparison that matched uniquely, no property errors.
- lvs_property_errors.report: "Circuits match uniquely." followed by
  "Property errors were found." (must fail).
- lvs_no_final.report: a report cut off before its "Final result" section
  (must fail: undecided).
- lvs_empty.report: empty (must fail).
- lvs_no_match.report: "Netlists do not match." (must fail).
- magic_vsubs.spice: substrate node named VSUBS and a PMOS bulk on an n-well
  node w_0_600# that is on nothing else; both can be placed (VSS, VDD).
- magic_bulk_signal.spice: an NMOS bulk on a node that is also a drain
  (cannot be placed: must fail).
- magic_floating.spice: a node that is on a capacitor only (must fail).
