# Divider bench tank tuning

The first frequency sweep drove a tank tuned to 4 GHz at 3.6 and 4.4 GHz. Off resonance the tank amplitude fell, the buffer no longer switched fully, and its output swing dropped to 0.35 V a side. At ss the divider then failed at 4.4 GHz. The bench now tunes the tank capacitance to the drive frequency, as the VCO does, and the divider works at ss up to 4.8 GHz, the highest frequency run. Note that a tank amplitude well below 0.45 V a side will reduce the divider's range at ss.
