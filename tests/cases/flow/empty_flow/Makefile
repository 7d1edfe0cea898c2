# stand-in for the flow Makefile that succeeds and writes nothing
all:
	@echo "stand-in flow: nothing done"
