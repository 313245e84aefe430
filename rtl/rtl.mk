RTL_BUILD := build/rtl

.PHONY: rtl sar-bench

rtl: $(RTL_BUILD)/sar_trim.vvp

$(RTL_BUILD)/sar_trim.vvp: rtl/sar_trim.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ -s sar_trim $<

$(RTL_BUILD)/tb_sar_trim.vvp: tests/sar/tb_sar_trim.sv rtl/sar_trim.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ -s tb_sar_trim $^

sar-bench: $(RTL_BUILD)/tb_sar_trim.vvp
	@vvp -n $<
