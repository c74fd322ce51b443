# Design failures

Each failure met while the lane was designed, with its cause and the fix that
was made. Figures name the bench and corner that showed them.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| pad | signoff refused the pad netlist ("no .subckt Rparasitic") | the command knows the kit's cparasitic as a wire load but not the kit's Rparasitic wire resistor | the route is written as the plain resistor that Rparasitic is (0.5 ohm, tc1 3.53e-3, no corner scale), with a tool row in signoff/pending |
