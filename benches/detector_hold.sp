* ==============================================================================
* detector_hold.sp  Detector held at VOCM through a channel's operating point
* ==============================================================================
* The kit's xhigh_po body resistance turns negative above about 1.2 kV across a
* 135 um leg segment, so the detector has false operating points with its leg
* nodes at kilovolts and the outputs beyond a rail. Newton did not converge from
* the starting guess in any mismatch run, and a gmin step could throw the
* detector there, because the guess holds only the first step. Bench switches
* tie the outputs, the leg midpoints and the sensed node to VOCM through 1 kOhm
* for the whole operating point and open in the pre-phase, 0.2 us before AZ does.
* The including bench names the channel xdut and its VOCM source vocm_src.
.nodeset v(outp)=0.8 v(outn)=0.8 v(xdut.vcms)=0.8
vhold    hold 0 pwl(0 {prephase} {trow-0.3u} {prephase} {trow-0.3u+tedge} 0)
shold_p  outp             xdut.vcms hold 0 detector_hold
shold_n  outn             xdut.vcms hold 0 detector_hold
shold_mp xdut.xota.legp10 xdut.vcms hold 0 detector_hold
shold_mn xdut.xota.legn10 xdut.vcms hold 0 detector_hold
shold_s  xdut.vcms        vocm_src  hold 0 detector_hold
.model detector_hold sw vt=0.5 vh=0 ron=1k roff=1e15
