"""gucap: ASAP7 cell characterisation in ngspice"""
