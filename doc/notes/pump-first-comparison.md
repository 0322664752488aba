# Pump current at the first comparison after the close

In the whole-transistor loop at tt the first comparison after the close found the feedback edge 36 ps early.
The PFD behaved: down rose 40 ps after the feedback edge, up 40 ps after the reference edge, and both fell
together 55 ps later. Yet vprop fell only 1 mV while down was on alone and rose 8 mV in the 55 ps with both
switches on, and it kept that step. The error then grew from -38 to -66 ps before the later comparisons,
which pumped the right way, turned it. The same first-cycle growth shows at ss.

With both switches on the pump's net current is the source current less the sink current, so the two differed
widely at that instant, the source far above the sink. While cp_en is low the pump parks both unit gates and its
servo, which sets the source current from the dummy branch, runs open. The servo's recovery after the enable is
the suspected cause. It is not fixed yet, and lock_correction_sign stays open.
