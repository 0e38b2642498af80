# CI time of `make test`

Measured 2026-12-16 on a clean clone of main (commit with the redesigned sense latch), on this machine (8 cores,
shared with other simulation jobs at the time, load well above 8): 87 passed, 0 failed; wall 31 min 47 s,
user CPU 53 min 57 s ("test time 1907 s" in its output). Slowest steps: row decoder bench at the extracted view
(591 s wall under load), switch-timer bench (244 s, before its short form was cut to codes 0 and 3), planted
faults (194 s), bitcell write bench (123 s), write-driver bench (124 s), sense-latch Monte Carlo (103 s).
Not measured on a 2-core machine; the user CPU time (54 min) over 2 cores suggests about 27-35 minutes there.
