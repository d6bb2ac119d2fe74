base {all {nlvt 0.52 0.15 p 0.84 0.15}}
