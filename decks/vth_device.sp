* vth_device.sp: constant-current threshold sweep of one PMOS subcircuit device
*
* The models are loaded once by library section. Width and length are in
* the kit's instance units (its .option scale). The sources are turned so
* that the swept value is |Vgs|, and each point prints its index, |Vgs| and
* |Id| on an @iv line; @done carries the number of points.

{{models}}
.temp {{temp}}

* device
x1 d g 0 0 {{device}} w={{width}} l={{length}}

* bias
vsg 0 g 0
vsd 0 d {{vds}}

.control
set noaskquit
dc vsg 0 {{stop}} {{step}}
let vgs = abs(v(g))
let id = abs(i(vsd))
let count = length(vgs)

* one line a point
let k = 0
while k < count
  let gate = vgs[k]
  let drain = id[k]
  echo "@iv $&k $&gate $&drain"
  let k = k + 1
end
echo "@done $&count"
quit
.endc
.end
