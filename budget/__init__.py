"""plaq budgets"""
