* kiebal_header: section PMOS header and the replicas that sense its current

.subckt kiebal_header vddpa vsec gate cond strong vss

* header
* 11.25 mm at L = 0.3 um for 84 mA, the section current in pa at fast: 36.4, 35.5 and 34.7 mV
* at tt, slow and fast (header_drop), 33 mV by Ron x W at ss, -40 C (4467 ohm um,
* tables/mos_summary.csv). Off at ff, 85 C it leaks 4.3 uA with its drive (header bench), against
* 5.1 uA from the table's 0.449 nA/um, which was taken on 2.5 um fingers.
* Drawn in 15 um fingers, one line for each PCell instance: four rows of 150 fingers and
* the middle row split in two around the replicas.
Xhdr0 vsec gate vddpa vddpa sg13_lv_pmos w=2250u l=0.3u ng=150
Xhdr1 vsec gate vddpa vddpa sg13_lv_pmos w=2250u l=0.3u ng=150
Xhdr2a vsec gate vddpa vddpa sg13_lv_pmos w=1125u l=0.3u ng=75
Xhdr2b vsec gate vddpa vddpa sg13_lv_pmos w=1125u l=0.3u ng=75
Xhdr3 vsec gate vddpa vddpa sg13_lv_pmos w=2250u l=0.3u ng=150
Xhdr4 vsec gate vddpa vddpa sg13_lv_pmos w=2250u l=0.3u ng=150

* replicas
* L = 0.3 um like the header and drawn in the middle of its array in the same orientation,
* so their current tracks the header's. They keep the 1/562.5 and 1/4500 ratios of the 9 mm
* header, so cond still trips near 5 mA of header current and strong near 100 mA
* (kiebal_header_drive).
Xcond_p cond gate vddpa vddpa sg13_lv_pmos w=20u l=0.3u ng=2
Xstrong_p strong gate vddpa vddpa sg13_lv_pmos w=2.5u l=0.3u
.ends kiebal_header
