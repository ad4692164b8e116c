qp_pg pulse timing, edges, level and supply current into the mixer and driver
.include pg_timing.spice
