kind = "analog"

[[spec]]
name = "output_margin_mv"
figure = "op.output_margin_mv"
min = 50
unit = "mV"
