* bench supplies, references and bias currents

* supplies and references through their source resistance
* Every source ramps up from zero in the first microsecond. The operating point
* is then the trivial one, and the column powers up as on the chip, because the
* switched-capacitor nodes have no DC path before the sequencer's reset state.
VDD vdd_source 0 pwl(0 0 1u {vdd})
RVDD vdd_source vdd 1
VDDD vddd_source 0 pwl(0 0 1u {vddd})
RVDDD vddd_source vddd 1
VROWS vrows_source 0 pwl(0 0 1u {vdd})
RROWS vrows_source vrows 1
VDETREF vdetref_source 0 pwl(0 0 1u 2.60)
RDETREF vdetref_source vdetref 100
VDETCOM detcom_source 0 pwl(0 0 1u 2.62)
RDETCOM detcom_source detcom 100
VRST vrst_source 0 pwl(0 0 1u 0.20)
RRST vrst_source vrst 100
VCON vcon_source 0 pwl(0 0 1u 1.40)
RCON vcon_source vcon 100
VCLAMP vclamp_source 0 pwl(0 0 1u 1.50)
RCLAMP vclamp_source vclamp 100

* the other columns' buses, held at VCON by their own amplifiers, for the
* row select loads
VBUSES buses_source 0 pwl(0 0 1u 1.40)
RBUSES buses_source buses 100

* bias currents
IBDI ibdi 0 pwl(0 0 1u 100n)
RBDI ibdi 0 10G
IBHOLD ibhold 0 pwl(0 0 1u 1u)
RBHOLD ibhold 0 10G
IBCOL vdd ibcol pwl(0 0 1u 2u)
RBCOL vdd ibcol 10G
IBBUF vdd ibbuf pwl(0 0 1u 2u)
RBBUF vdd ibbuf 10G

* the other columns' buffer outputs behind their open selects, and the
* neighbouring output line, held at mid span by their own buffers
VOTHERS others_source 0 pwl(0 0 1u 1.5)
ROTHERS others_source others 1k
VNEIGHBOUR neighbour_source 0 pwl(0 0 1u 1.5)
RNEIGHBOUR neighbour_source neighbour 1k
