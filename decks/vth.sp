* vth.sp: constant-current threshold sweep of one PMOS fin
*
* The sources are turned so that the swept value is |Vgs|: the gate and the
* drain sit below the grounded source and body. Each point prints its index,
* |Vgs| and |Id| on an @iv line, and @done carries the number of points.

.include "{{models}}"
.temp {{temp}}

* device, one fin
np1 d g 0 0 {{model}} l={{length}} nfin=1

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
