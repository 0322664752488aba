# Stale PFD state at the close

In the first behavioural closed loop the proportional node rose from 0.338 V to 0.418 V between the close and
the first feedback edge, and the phase error then ran to -1.9 ns before the loop pulled in. While the pump is
disabled the divider is held, so the PFD's reference flop is set by every reference edge and stays set. When
cp_en rose the pump saw a full-period up pulse under cp_boost.

The PFD now has an enable (port `en`, driven by cp_en). Both flops are held reset while it is low, and the
enable is released by the reference edge that releases the divider, about 30 ps after that edge reaches the
PFD, so the first comparison pairs the next reference edge with the first feedback edge.

Fixed: the PFD holds both flops in reset while its enable, driven by cp_en, is low.
