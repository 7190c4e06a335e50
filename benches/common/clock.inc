* CLK at 500 kS/s, rising every 2 us from 0, high for reset and hold, low for integrate

vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
