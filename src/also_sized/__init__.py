"""gm/ID sizing of a microwatt charge front end on SKY130."""
