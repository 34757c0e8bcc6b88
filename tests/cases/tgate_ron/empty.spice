* no gate here
