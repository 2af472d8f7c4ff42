* kahvi-rail divider tap ratio at trim code 8
.include ../circuit/div.spice

* divider with OUT held at 0.8 V, code 8
xdiv out 0 fc fb fo trim3 trim2 trim1 trim0 div
vout out 0 0.8
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
set num_threads=1
op
let fb_ratio = v(fb) / v(out)
print fb_ratio
.endc
.end
