* pinned photodiode for the benches
* Electrons are put in by the bench as a current out of pd. The store (pinned_pd,
* benches/va) follows cpd below the pinning level and almost nothing above it, so a
* transfer stops once the diode is empty. clr high empties it to the pinning level. The column
* benches hold clr low and empty the diode with the row's own shutter (tx under reset).
.subckt photodiode pd clr vss vpin=0.15 cpd=2f
Nstore pd vss pinned_store
.model pinned_store pinned_pd vpin={vpin} cpd={cpd} cmin=0.01f knee=0.01
Vpin pin vss {vpin}
* shutter: 1 kOhm when clr is high, a smooth step so that the solver never meets a switch's jump
Bclear pd pin i=v(pd,pin)*1m/(1+exp(-(v(clr,vss)-0.6)/0.02))
Rhold pd pin 1e15 noisy=0
.ends photodiode
