op with no DC solution, read in a control loop
* ---------------------------------------------------------------------------
* op_no_solution.sp    op that fails, then one that solves
* ---------------------------------------------------------------------------
* At vctl = 1 the current v(a)^2 + v(ctl) out of node a has no zero, so the
* first op fails. Its device current is still echoed, from the last Newton
* iterate. At vctl = -1 the second op solves (v(a) = 1 or -1).

Vctl ctl 0 1
Bnode a 0 I=v(a)*v(a)+v(ctl)
Rload b 0 1k
Vb b 0 1

.control
set noaskquit
op
let current = @bnode[i]
echo level 0 0 $&current
destroy all
alter vctl dc=-1
op
let current = @bnode[i]
echo level 1 0 $&current
destroy all
.endc
.end
