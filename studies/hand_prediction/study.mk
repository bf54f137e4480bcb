.PHONY: study-hand_prediction
study-hand_prediction: tables
	$(PYTHON) -m nipsizer hand $(DESIGN) --tables build/tables --folder build/studies/hand_prediction \
		-o studies/hand_prediction/results.txt
