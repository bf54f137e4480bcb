.PHONY: study-hand_prediction
HAND_CORNERS = $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,--corner $(corner))

study-hand_prediction: tables
	$(PYTHON) -m nipsizer hand designs/tia.json --tables build/tables $(HAND_CORNERS) \
		--folder build/studies/hand_prediction/tia -o studies/hand_prediction/results.txt
	$(PYTHON) -m nipsizer hand designs/tia_hand.json --tables build/tables $(HAND_CORNERS) \
		--folder build/studies/hand_prediction/tia_hand -o studies/hand_prediction/results_hand.txt
