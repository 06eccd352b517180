.PHONY: flow
flow:
	python3 flow/run.py
