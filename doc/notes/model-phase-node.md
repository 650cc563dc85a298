# Model: phase node of the QVCO at the operating point

The phase of `model/qvco.va` is integrated on an internal node that has no DC path. Multiplying the frequency term by ($abstime > 0) keeps the node at zero through a transient that starts with uic, but a deck that computes an operating point (every deck with transistors in it) stopped with a singular matrix on that node, and gmin and source stepping both failed.

The node now also carries a conductance of 1 S to ground that is present only while $abstime is zero. The operating point then ties the phase to zero, and the transient integrates the frequency alone.
