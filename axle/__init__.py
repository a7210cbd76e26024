"""Axle: level-up shifters and level-shifting flip-flops for IHP SG13G2."""
