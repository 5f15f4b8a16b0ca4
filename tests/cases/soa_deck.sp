soa test deck
* ============================================================================
* soa_deck.sp            Deck with one top instance for soa.py
* ============================================================================
xdut in out 0 top
