# First-stage gain fell at ff_hot

With the input pair at L = 0.5 um its output conductance was 13 to 20 % of gm4, and the stage-1 gain moved
from 5.3 at ss_cold to 4.7 at ff_hot, where the pair has the least drain-source voltage. The pair, M4 and M5
went to L = 1 um at 2 uA/sq, which brings the loss to 9 to 15 % and the amplifier spread to 95 to 104 V/V.
