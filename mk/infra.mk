# Infrastructure: the kit check and cleaning. Every other fragment relies on TOP, BUILD and PDK from the Makefile.
#   make kit      says whether the sky130A kit is at $PDK_ROOT (exit 1 when not)
#   make clean    removes build/ (everything made; nothing committed lives there)

.PHONY: kit clean
kit:
	@if [ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A/libs.tech" ]; then \
		echo "kit: sky130A at \$$PDK_ROOT"; \
	else \
		echo "nokit: no sky130A kit at \$$PDK_ROOT (PDK_ROOT='$$PDK_ROOT')"; exit 1; \
	fi

clean:
	rm -rf $(BUILD)
