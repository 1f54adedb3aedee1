* bench_params.spice  nominal state figures for the memcell benches
.param ibias = 1u
.param vmid = 1.6
.param tmid = 0.64m
