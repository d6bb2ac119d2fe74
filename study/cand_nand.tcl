ncur   {all {n 0.52 0.40 p 0.52 0.20}}
ncurc  {all {n 0.52 0.40 p 0.52 0.20} clk {n 0.52 0.15 p 0.42 0.20}}
nk     {all {n 0.52 0.15 phvt 0.84 0.15}}
nk42   {all {n 0.42 0.15 phvt 0.42 0.15}}
nk42c  {all {n 0.42 0.15 phvt 0.42 0.15} clk {n 0.52 0.15 phvt 0.42 0.15}}
nk42c8 {all {n 0.42 0.15 phvt 0.42 0.15} clk {n 0.52 0.15 phvt 0.84 0.15}}
nk52   {all {n 0.52 0.15 phvt 0.42 0.15}}
