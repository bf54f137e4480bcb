.PHONY: study-noise

study-noise: $(VENV)
	$(PYTHON) studies/noise/study.py --folder build/studies/noise --output studies/noise/results.txt
