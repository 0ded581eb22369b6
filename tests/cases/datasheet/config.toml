include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "dr14_decision_before_retiming"
figure = "loop_delay.comp_delay_1mv_ns"
max = 10
unit = "ns"
about = "Loop comparator decision at 1 mV (DR14)"
