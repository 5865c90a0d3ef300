"""laygo2 layout primitives for IHP SG13G2"""
