cur    {all {n 0.52 0.15 phvt 0.84 0.15}}
u42    {all {n 0.42 0.15 phvt 0.42 0.15}}
r1     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.42 0.15 phvt 0.64 0.15} out {n 0.42 0.15 phvt 0.64 0.15}}
r2     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.52 0.15 phvt 0.84 0.15} out {n 0.52 0.15 phvt 0.84 0.15}}
r3     {all {n 0.42 0.15 phvt 0.42 0.15} clk {n 0.42 0.15 phvt 0.64 0.15} fwd {n 0.42 0.15 phvt 0.64 0.15} out {n 0.42 0.15 phvt 0.64 0.15}}
s1     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.52 0.15 phvt 0.42 0.15} keep {n 0.52 0.15 phvt 0.42 0.15} out {n 0.52 0.15 phvt 0.42 0.15}}
s2     {all {n 0.42 0.15 phvt 0.42 0.15} fwd {n 0.52 0.15 phvt 0.42 0.15} out {n 0.52 0.15 phvt 0.42 0.15}}
