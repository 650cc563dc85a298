# loop: phase error at the first comparison below 500 ps

The first tt run set the reference 700 ps ahead of the first feedback edge and measured only 478 ps at the PFD. The offset is taken at the detector's inputs, after refbuf, whose delay from the 50 ohm source is about 150 ps at tt and more at ss. The reference is now placed 900 ps ahead of the feedback edge that the free-running first run finds, which leaves about 700 ps at the PFD.
