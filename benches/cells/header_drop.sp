kiebal_header drop: gate at VSS, VSEC loaded by 84 mA

Vpa vddpa 0 {vdd}
Rgate gate 0 1k
Isec vsec 0 84m

* replica loads, near the drive's rhigh values
Rcond cond 0 40k
Rstrong strong 0 20k

Xdut vddpa vsec gate cond strong 0 kiebal_header

.control
set num_threads=1
op
let drop_mv = (v(vddpa) - v(vsec)) * 1000
print drop_mv
.endc
.end
