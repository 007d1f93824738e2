transient whose start fails, retried after a change
* ---------------------------------------------------------------------------
* tran_retry.sp    failed transient start and its retry
* ---------------------------------------------------------------------------
* At vctl = 1 node a has no DC solution, so the first transient cannot start.
* At vctl = -1 the retry runs, with v(a) settling at 1 or -1.

Vctl ctl 0 1
Bnode a 0 I=v(a)*v(a)+v(ctl)
Cnode a 0 1p
Vb b 0 pulse(0 1 1n 10p 10p 2n 4n)
Rload b 0 1k

.control
set noaskquit
tran 10p 4n
if length(time) gt 2
  echo point 0 0 started
else
  alter vctl dc=-1
  tran 10p 4n
  let va = abs(v(a)[length(time) - 1])
  echo point 1 0 $&va
end
destroy all
.endc
.end
