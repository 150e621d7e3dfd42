cosine-gain test: sine with known harmonics and a start-up transient
* ==============================================================================
* thd.sp               sine with known 2nd and 3rd harmonics
* ==============================================================================

.include params.inc

* The exponential dies out within the first periods and must not reach the
* analysis window at the end of the record.
BOUT vout 0 V = 0.6 + {a1}*sin(2*pi*{f0}*time) + {a2}*cos(4*pi*{f0}*time)
+             + {a3}*sin(6*pi*{f0}*time) + 0.3*exp(-time/0.5u)
RL   vout 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20u 0 1n
wrdata thd_raw.dat vout
linearize vout
wrdata thd.dat vout
.endc

.end
