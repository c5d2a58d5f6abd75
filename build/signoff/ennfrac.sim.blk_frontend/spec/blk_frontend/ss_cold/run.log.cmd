cd /work/main/build/signoff/ennfrac.sim.blk_frontend/spec/blk_frontend/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/ennfrac.sim.blk_frontend/spec/blk_frontend/ss_cold/run.sp
