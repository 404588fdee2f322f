"""plaq benches"""
