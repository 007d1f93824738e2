op with a DC solution, read in a control loop
* ---------------------------------------------------------------------------
* op_solved.sp    op of a resistor at a known current
* ---------------------------------------------------------------------------
* 0.7 V across 1 kOhm, so the echoed current is 0.7 mA.

Vs a 0 0.7
Rs a 0 1k

.control
set noaskquit
op
let current = @rs[i]
echo level 0 0 $&current
destroy all
.endc
.end
