"""The corduo behavioural model and its fit"""
