* Resistor powers and currents of the pa loss budget. The post fails if one is missing here.

* header: each section's VDDPA strap current
.save @r.xtop.rpa1[i] @r.xtop.rpa2[i]

* feed coils
.save @r.xtop.x1.xfeed_a.rs[p] @r.xtop.x1.xfeed_a.rp[p] @r.xtop.x1.xfeed_b.rs[p] @r.xtop.x1.xfeed_b.rp[p]
.save @r.xtop.x2.xfeed_a.rs[p] @r.xtop.x2.xfeed_a.rp[p] @r.xtop.x2.xfeed_b.rs[p] @r.xtop.x2.xfeed_b.rp[p]

* balun: series coil, DC block, series and trim capacitors (R1 inside cap_cmim)
.save @r.xtop.x1.xser_l.rs[p] @r.xtop.x1.xser_l.rp[p] @r.xtop.x1.xblock.r1[p] @r.xtop.x1.xser_c.r1[p]
.save @r.xtop.x1.xtrim_a.r1[p] @r.xtop.x1.xtrim_b.r1[p]
.save @r.xtop.x2.xser_l.rs[p] @r.xtop.x2.xser_l.rp[p] @r.xtop.x2.xblock.r1[p] @r.xtop.x2.xser_c.r1[p]
.save @r.xtop.x2.xtrim_a.r1[p] @r.xtop.x2.xtrim_b.r1[p]

* route: output straps, VDDPA bond and straps, VDDPA decoupling and damper, VSEC decoupling
.save @r.xtop.rout1[p] @r.xtop.rout2[p] @rpa[p] @r.xtop.rpa1[p] @r.xtop.rpa2[p]
.save @r.xtop.xdpa.r1[p] @r.xtop.xdpa_d.r1[p] @r.xtop.xdpa_d.r1[i] v(xtop.dpa_r)
.save @r.xtop.x1.xdec.r1[p] @r.xtop.x2.xdec.r1[p]
