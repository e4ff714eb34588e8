kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_step_error"
figure = "codes.step_error_db"
max = 0.2
unit = "dB"
about = "worst code against 20log10(N/8)"

[[spec]]
name = "input_offset"
figure = "offset.vos_mv"
max = 3.0
unit = "mV"
samples = 30
statistic = "sigma"
about = "input-referred offset at the top code"

[[spec]]
name = "cmfb_stability"
figure = "cmfb_loop.phase_margin_deg"
min = 60.0
max = 180.0
unit = "deg"
about = "phase margin of the common-mode loop"

[[spec]]
name = "hd3"
figure = "hd3.hd3_rejection_db"
min = 55.0
unit = "dB"
stretch = true
about = "fundamental over third harmonic at 0.4 Vpp"

[[spec]]
name = "flow_setup_slack"
figure = "seq_flow.setup_slack_ns"
min = 0.0
unit = "ns"
corners = ["tt"]
about = "worst setup slack of the routed sequencer"
