kitn42   {all {n 0.42 0.15 phvt 0.84 0.15}}
kitn42p63 {all {n 0.42 0.15 phvt 0.63 0.15}}
