"""umtess: leaf cells and the logic tile for SKY130."""
