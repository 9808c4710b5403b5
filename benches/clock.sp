* Bench clock

.param period=30.5176u edge=3n
