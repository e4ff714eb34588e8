include = "limits.toml"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5.0
unit = "us"
about = "supply ramp from 0 V until the summing-node common mode settles"
