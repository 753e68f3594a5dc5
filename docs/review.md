# Review table

For each finding of the plan's design review (IDs O, L, B) and of the second review of the
plan (IDs R1 to R3), what shows it closed, or that it is still open and why. "Run" names the
bench and corner; every figure is from the schematic (ngspice, kit models) unless said
otherwise. Corners other than tt have not been run yet for any finding.

REVIEW_TABLE
