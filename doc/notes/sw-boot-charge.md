# swb: charge drawn from the node at each opening

A swb drew about 45 fC per clock cycle from its node at tt, nearly all of it at the falling edge.
The bottom plate was pulled to vss by onb while the boosted gate still held the input device M4 on.
M10 now sits in series with the pull-down and waits for the node `lift`, which rises only after the
gate has fallen, and the charge dropped to about 33 fC. The remainder is the channel and overlap
charge of M1 and M4 and does not depend on the signal.
