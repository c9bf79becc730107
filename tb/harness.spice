* bench harness: pad rail through 0.5 ohm, logic inputs through 1 kohm, 2 nF on the output
* each deck sets vsup and the sources vclk_src, en_src, rst_src and rec_src

rsup vsup vin 0.5
rclk clk_src clk 1k
ren en_src en 1k
rrst rst_src rst_n 1k
rrec rec_src recycle 1k
xdut vin 0 vout clk en rst_n recycle pgood lifcap
cload vout 0 2n
