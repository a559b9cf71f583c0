# Short tracks and the guard's via

**Symptom.** Magic's full DRC (style drc(full), run on the written GDS while drawing) reported 30 boxes of met3.4 (metal3 enclosure of via2) at the riser of VSS in the first drawing, and 29 boxes of met3.6 (metal3 area under 0.24 um2) in the channels of the first drawing with zones.

**Cause.** A net with one pin in a channel got a track 0.6 um long, 0.2 um2 at 0.34 um width. The VSS guard track ended exactly at the VSS riser's x, so its via2 had no metal3 beyond it on that side.

**Fix.** Every track is at least 0.8 um long, and the guard track runs 0.2 um past the riser like every other track. Magic's DRC then reported no error, and the KLayout deck in `signoff run signoff/postamp.toml` agreed.
