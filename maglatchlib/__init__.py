"""Layout primitives and cells for IHP SG13G2"""
