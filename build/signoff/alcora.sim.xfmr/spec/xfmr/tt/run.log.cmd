cd /work/main/build/signoff/alcora.sim.xfmr/spec/xfmr/tt && stdbuf -oL ngspice -b /work/main/build/signoff/alcora.sim.xfmr/spec/xfmr/tt/run.sp
