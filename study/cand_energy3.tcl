t1     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.52 0.15 phvt 0.84 0.15} keep {n 0.52 0.15 phvt 0.84 0.15} out {n 0.52 0.15 phvt 0.84 0.15}}
t2     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.52 0.15 phvt 0.84 0.15} keep {n 0.42 0.15 phvt 0.64 0.15} out {n 0.52 0.15 phvt 0.84 0.15}}
t3     {all {n 0.52 0.15 phvt 0.84 0.15} pass {n 0.42 0.15 phvt 0.42 0.15}}
t4     {all {n 0.52 0.15 phvt 0.84 0.15} clk {n 0.42 0.15 phvt 0.42 0.15}}
t5     {all {n 0.42 0.15 phvt 0.42 0.15} clk {n 0.42 0.15 phvt 0.64 0.15} fwd {n 0.52 0.15 phvt 0.84 0.15} out {n 0.52 0.15 phvt 0.84 0.15}}
