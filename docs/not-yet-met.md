# Figures not yet met

One row per figure that a target of an issue asks for and the project does not reach yet.

| figure | target | measured | command |
|---|---|---|---|
