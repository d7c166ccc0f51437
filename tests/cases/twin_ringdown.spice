* twin_ringdown: the bench resonator's twin ringing down alone, at the transient settings of every
* chip bench (trap, 100 ns maximum step, reltol 1e-4), at -40, 27 and 85 C
.include ../../benches/resonator.spice
.option reltol=1e-4
XTW xt vt_twin x0=1.5e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tc -40 27 85
  option temp=$tc
  tran 100n 3.06m 0 100n
  wrdata ringdown_{$tc}.txt v(xt)
end
.endc
.end
