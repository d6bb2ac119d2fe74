base     {all {nlvt 0.52 0.15 p 0.84 0.15}}
nl035    {all {nlvt 0.42 0.35 p 0.84 0.15}}
n05p20   {all {n 0.52 0.5 p 0.52 0.2}}
n05p18   {all {n 0.52 0.5 p 0.84 0.18}}
kitfl    {all {n 0.52 0.15 phvt 0.84 0.15}}
weakkeep {all {nlvt 0.52 0.15 p 0.84 0.15} keep {n 0.42 0.18 p 0.42 0.25}}
