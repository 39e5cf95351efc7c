cd /work/main/build/signoff/funrx.sim.bias_loop/spec/bias_loop/tt_temp_-40 && stdbuf -oL ngspice -b /work/main/build/signoff/funrx.sim.bias_loop/spec/bias_loop/tt_temp_-40/run.sp
