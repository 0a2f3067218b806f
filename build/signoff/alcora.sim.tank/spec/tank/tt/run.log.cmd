cd /work/main/build/signoff/alcora.sim.tank/spec/tank/tt && stdbuf -oL ngspice -b /work/main/build/signoff/alcora.sim.tank/spec/tank/tt/run.sp
