# Bench and model module shared a name

The jitter bench was first written as benches/budget.py, next to the math in model/budget.py. The bench put benches/ first on the Python path and its `import budget` found itself, so the first run stopped with "module 'budget' has no attribute 'isf_from_kicks'". The bench is now benches/jitter.py, and only model/budget.py is named budget.
