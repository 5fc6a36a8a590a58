* planted: a node with no DC solution (the current always pushes it away from balance)
* Newton, dynamic and true gmin stepping, source stepping and the transient operating point
* each give up on their own counts and step sizes: the run must end as an error, fast
${LIB}
.temp ${TEMP}
vs in 0 1
r1 n 0 1k
b1 0 n i = v(in) * (v(n) > 0.5 ? -1m : 1m)
.control
op
echo RESULT vn $&v(n)
.endc
.end
