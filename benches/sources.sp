* Bench sources
.include clock.sp

.param vref=0.6 code=32 codeb=16
.param clock_delay={period}

* reference buffer output, settled before EN rises
Vref vref_source 0 {vref}
Rref vref_source VREF 1k
Cref VREF 0 20p

* clock pad, 3 ns edges
Vclk clock_source 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
Rclk clock_source CLK 1k

* threshold code, static
Vcode0 code0_source 0 {vdd*(floor(code/1)%2)}
Vcode1 code1_source 0 {vdd*(floor(code/2)%2)}
Vcode2 code2_source 0 {vdd*(floor(code/4)%2)}
Vcode3 code3_source 0 {vdd*(floor(code/8)%2)}
Vcode4 code4_source 0 {vdd*(floor(code/16)%2)}
Vcode5 code5_source 0 {vdd*(floor(code/32)%2)}
Rcode0 code0_source CODE0 1k
Rcode1 code1_source CODE1 1k
Rcode2 code2_source CODE2 1k
Rcode3 code3_source CODE3 1k
Rcode4 code4_source CODE4 1k
Rcode5 code5_source CODE5 1k

* channel B's threshold code, static
Vcodeb0 codeb0_source 0 {vdd*(floor(codeb/1)%2)}
Vcodeb1 codeb1_source 0 {vdd*(floor(codeb/2)%2)}
Vcodeb2 codeb2_source 0 {vdd*(floor(codeb/4)%2)}
Vcodeb3 codeb3_source 0 {vdd*(floor(codeb/8)%2)}
Vcodeb4 codeb4_source 0 {vdd*(floor(codeb/16)%2)}
Vcodeb5 codeb5_source 0 {vdd*(floor(codeb/32)%2)}
Rcodeb0 codeb0_source CODEB0 1k
Rcodeb1 codeb1_source CODEB1 1k
Rcodeb2 codeb2_source CODEB2 1k
Rcodeb3 codeb3_source CODEB3 1k
Rcodeb4 codeb4_source CODEB4 1k
Rcodeb5 codeb5_source CODEB5 1k
