[[spec]]
name = "untrimmed_range"
figure = "range.spare_pct"
min = 0

[[spec]]
name = "duty_cycle"
figure = "duty.duty_pct"
min = 45
max = 55

[[spec]]
name = "unbounded"
figure = "range.freq_code2_khz"

[[spec]]
name = "range_top_tail"
figure = "range_top.top_spare_pct"
min = 0
