* bench detector model

* The detector sits on its own cold stage, so the diode is pinned to 27 C
* with its instance temperature and nothing here follows the corner.
.subckt detector DET DETCOM iph=0.425n
Rs DET junction 1k
Ddiode junction DETCOM detector_diode temp=27
Cd junction DETCOM 0.3p
Rd junction DETCOM 10G
Idark DETCOM junction 10p
Iphoto DETCOM junction {iph}
.model detector_diode d is=0.1p n=1
.ends detector
