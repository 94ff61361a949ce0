# clkgen: complement leading its phase

In the first clkgen, p1b was taken one inverter earlier than p1 and crossed 180 ps ahead of it at
tt. At the falling edge of p1 the bottom-plate pull-down of swb then turned on while the gate was
still boosted, so the node and vss were briefly joined through the switch. Each true output now
passes an always-on pass gate where its complement passes an inverter, and p1b now rises within
30 ps of the fall of p1 at every corner. The gated pairs in ce_trim and inbranch use the same
arrangement.
