# Line still slewing when rst opens

In the offset bench two of 30 mismatch samples gave -3 and -41 mV where the others gave 3 to
5.5 mV. In those samples the column source delivered less current, so the line, which starts
from the 0.9 V clamp, was still rising when rst opened 1 us after sel. The floating sense node
is bootstrapped by the follower, so it rose with the line, which raised the line's target, and
the read started from a level 0.3 V too high with the source out of headroom.

The nominal case was marginal too: 3 uA must move 2.6 pF of line by 1.3 V, which takes
about 1.1 us.

Fix: the column source delivers 6 uA (mirror 1:6), which slews the line in about 0.55 us.
To keep the line's level and the follower's source-drain voltage where they were, vrst went
from 1.3 to 1.1 V and vsfd from 0.9 to 1.1 V.
