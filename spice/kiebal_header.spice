* kiebal_header: section PMOS header and the replicas that sense its current

.subckt kiebal_header vddpa vsec gate cond strong vss

* header
* 9 mm at L = 0.3 um: 30 mV at 60 mA (ss, -40 C) and 4.0 uA off at ff, 85 C (device tables, Header drop and leakage).
* Drawn in 15 um fingers, one line for each PCell instance: four rows of 120 fingers and
* the middle row split in two around the replicas.
Xhdr0 vsec gate vddpa vddpa sg13_lv_pmos w=1800u l=0.3u ng=120
Xhdr1 vsec gate vddpa vddpa sg13_lv_pmos w=1800u l=0.3u ng=120
Xhdr2a vsec gate vddpa vddpa sg13_lv_pmos w=900u l=0.3u ng=60
Xhdr2b vsec gate vddpa vddpa sg13_lv_pmos w=900u l=0.3u ng=60
Xhdr3 vsec gate vddpa vddpa sg13_lv_pmos w=1800u l=0.3u ng=120
Xhdr4 vsec gate vddpa vddpa sg13_lv_pmos w=1800u l=0.3u ng=120

* replicas
* L = 0.3 um like the header and drawn in the middle of its array in the same orientation,
* so their current tracks the header's. cond trips near 5 mA of header current and strong
* near 100 mA (kiebal_header_drive).
Xcond_p cond gate vddpa vddpa sg13_lv_pmos w=16u l=0.3u
Xstrong_p strong gate vddpa vddpa sg13_lv_pmos w=2u l=0.3u
.ends kiebal_header
