* clock pair for the waveform reader's test case
.option method=trap
vck ck 0 pulse(0 0.7 100p 20p 20p 180p 400p)
vref ref 0 pulse(0 0.7 90p 20p 20p 100p 400p)
rck ck 0 1k
rref ref 0 1k
.tran 20p 1.2n 0 20p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata clock.txt v(ref) ck
rusage all
echo bench_run_complete
.endc
.end
