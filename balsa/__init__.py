"""balsa: measurements of the balsa-pipe converter (codes, missing codes, DNL, SNDR, wake)."""
