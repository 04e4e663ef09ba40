* pinned photodiode for the benches
* Electrons are put in by the bench as a current out of pd. The store (pinned_pd,
* model/va) follows cpd below the pinning level and almost nothing above it, so a
* transfer stops once the diode is empty. clr high empties it to the pinning level,
* as the shutter reset does before each exposure.
.subckt photodiode pd clr vss vpin=0.15 cpd=2f
Nstore pd vss pinned_store
.model pinned_store pinned_pd vpin={vpin} cpd={cpd} cmin=0.01f knee=0.01
Vpin pin vss {vpin}
Sclear pd pin clr vss shutter
Rhold pd pin 1e15 noisy=0
.model shutter sw vt=0.6 vh=0.1 ron=1k roff=1e16
.ends photodiode
