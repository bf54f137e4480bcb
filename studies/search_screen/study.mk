.PHONY: study-search_screen
study-search_screen: tables
	$(PYTHON) -m studies.search_screen.run
