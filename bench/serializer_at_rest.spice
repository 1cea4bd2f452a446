* SERIALIZER AT REST
* Stand-in for the serializer while the lane's driver, channel and supply find their operating
* point: main low, post low, clk2g low.
.subckt serializer ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7 main mainb post postb clk2g vdd vss
rmain main vss 1k
rmainb mainb vdd 1k
rpost post vss 1k
rpostb postb vdd 1k
rclk2g clk2g vss 1k
.ends serializer
