# Divider bench tank tuning

The first frequency sweep drove a tank tuned to 4 GHz at 3.6 and 4.4 GHz. Off resonance the tank amplitude fell, the buffer no longer switched fully, and its output swing dropped to 0.35 V a side. At ss the divider then failed at 4.4 GHz. The bench now tunes the tank capacitance to the drive frequency, as the VCO does, and the divider works at ss up to 4.8 GHz, the highest frequency run. The smallest tank swing at which it still divides is given in div2_cml self-oscillation.
