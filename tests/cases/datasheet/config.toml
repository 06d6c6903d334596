include = "limits.toml"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Sequencer bench, failed checks"
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack"
