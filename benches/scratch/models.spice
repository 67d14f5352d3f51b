* Behavioural stand-ins for the first loop closures (scratch, not a signoff bench)

.subckt dco_core vdd vss iref en c5 c4 c3 c2 c1 c0 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21
+ f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 clk
* units of fine current: 16 a band step, one a fine step
bunits units vss v = (16*(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))
+ + v(f30)+v(f29)+v(f28)+v(f27)+v(f26)+v(f25)+v(f24)+v(f23)+v(f22)+v(f21)+v(f20)
+ + v(f19)+v(f18)+v(f17)+v(f16)+v(f15)+v(f14)+v(f13)+v(f12)+v(f11)+v(f10)
+ + v(f9)+v(f8)+v(f7)+v(f6)+v(f5)+v(f4)+v(f3)+v(f2)+v(f1)+v(f0)) / v(vdd)
aosc units dclk osc
.model osc d_osc(cntl_array=[0 2000] freq_array=[0.49e9 3.19e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adac [dclk] [clk] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends dco_core

.subckt divider vdd vss clk p2 p1 p0 restart fb
* restart is ignored: the stand-in free-runs at N = 12
aadc [clk] [dclk] adc
adiv dclk dfb div
.model div d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
adac [dfb] [fb] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends divider

.subckt tdc vdd vss ref fb q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
* ideal 25 ps steps; count 8 for fb 200 to 225 ps after ref
aadc [ref fb] [t0 dfb] adc
ad1 t0 t1 step
ad2 t1 t2 step
ad3 t2 t3 step
ad4 t3 t4 step
ad5 t4 t5 step
ad6 t5 t6 step
ad7 t6 t7 step
ad8 t7 t8 step
ad9 t8 t9 step
ad10 t9 t10 step
ad11 t10 t11 step
ad12 t11 t12 step
ad13 t12 t13 step
ad14 t13 t14 step
ad15 t14 t15 step
ad16 t15 t16 step
af0 t1 dfb nul nul d0 nd0 flop
af1 t2 dfb nul nul d1 nd1 flop
af2 t3 dfb nul nul d2 nd2 flop
af3 t4 dfb nul nul d3 nd3 flop
af4 t5 dfb nul nul d4 nd4 flop
af5 t6 dfb nul nul d5 nd5 flop
af6 t7 dfb nul nul d6 nd6 flop
af7 t8 dfb nul nul d7 nd7 flop
af8 t9 dfb nul nul d8 nd8 flop
af9 t10 dfb nul nul d9 nd9 flop
af10 t11 dfb nul nul d10 nd10 flop
af11 t12 dfb nul nul d11 nd11 flop
af12 t13 dfb nul nul d12 nd12 flop
af13 t14 dfb nul nul d13 nd13 flop
af14 t15 dfb nul nul d14 nd14 flop
af15 t16 dfb nul nul d15 nd15 flop
anul nul zero
.model zero d_pulldown
.model step d_buffer(rise_delay=25e-12 fall_delay=25e-12)
.model flop d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adac [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends tdc

.subckt retimer vdd vss ref clk ckr
aadc [ref clk] [dref dclk] adc
af1 dref dclk nul nul s1 ns1 flop
af2 s1 dclk nul nul s2 ns2 flop
af3 s2 dclk nul nul s3 ns3 flop
anul nul zero
.model zero d_pulldown
.model flop d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adac [s3] [ckr] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends retimer
