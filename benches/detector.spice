* bench detector model

* The detector sits on its own cold stage, so the diode is pinned to 27 C
* with its instance temperature and nothing here follows the corner.
.subckt detector DET DETCOM iph=0.425n on_at_start=0 rd=10G cd=0.3p
Rs DET junction 1k
Ddiode junction DETCOM detector_diode temp=27
Cd junction DETCOM {cd}
Rd junction DETCOM {rd}
* light and dark current come up with the bench supplies, unless on from the start
Idark DETCOM junction pwl(0 {10p*on_at_start} 1u 10p)
Iphoto DETCOM junction pwl(0 {iph*on_at_start} 1u {iph})
.model detector_diode d is=0.1p n=1
.ends detector
