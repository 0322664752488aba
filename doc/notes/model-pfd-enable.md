# PFD without an enable in the model (fixed)

The model's PFD set up at every reference edge and down at every feedback edge, whatever cp_en was. While the divider was held for the band search, every reference edge set up and nothing cleared it. At the close the pump therefore started with up already on, and the first comparison became a boosted up pulse of about a whole period (design review R21). The circuit's PFD is held in reset while cp_en is low, so it has no such pulse.

The model now clears both PFD outputs whenever cp_en is low and ignores any edge that arrives while cp_en was low before it. The sequencer raises cp_en at the reference edge that releases the divider, so that edge pumps nothing, and the first comparison is the next reference edge against the first feedback edge. The test pfd_first_after_close places the first feedback edge 100 ps (less the ring phase at release) after that reference edge and checks that the first pulse starts at it, is exactly as wide as that gap, and charges vprop by the boosted current times that width. With the enable removed the same test sees a first pulse of 19.5 ns and fails.

Fixed: the model holds the PFD in reset while cp_en is low, and pfd_first_after_close checks the first pulse.
