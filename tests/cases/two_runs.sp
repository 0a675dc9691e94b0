* two transients on one circuit, then a reset, for the time-per-step reader
.option method=trap
v1 in 0 pulse(0 0.7 0 20p 20p 180p 400p)
r1 in out 1k
c1 out 0 50f
.control
tran 2p 2n
rusage time accept tranpoints trantime
tran 1p 4n
rusage time accept tranpoints trantime
reset
tran 1p 4n
rusage time accept tranpoints trantime
echo bench_run_complete
.endc
.end
