# deliberately failing stand-in for the flow Makefile
all:
	@echo "stand-in flow: failing on purpose" >&2; exit 2
