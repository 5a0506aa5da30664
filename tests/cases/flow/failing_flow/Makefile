all:
	@echo global routing overflow; exit 2
